// Self-checking testbench of health_tests against a behavioural model of both tests
module health_tb;
  timeunit 1ns;
  timeprecision 1ps;

  // Cutoffs as the specification states them, kept apart from the RTL's generated header
  localparam int RCT_CUTOFF = 22;
  localparam int APT_WINDOW = 1024;
  localparam int APT_CUTOFF = 593;
  localparam int WINDOWS = 10;
  localparam int STREAM_BITS = WINDOWS * APT_WINDOW;
  localparam int CLEAN_WORDS = STREAM_BITS / 64;
  localparam int STDERR = 32'h8000_0002;

  typedef enum int {
    STUCK, BIASED, CLEAN, TURNS_STUCK, TURNS_BIASED, RESET_MID_WINDOW,
    APT_592_593, APT_REFERENCE_CHANGE, RCT_21_22, RCT_ACROSS_WINDOW, SEGMENTS
  } segment_t;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic BIT = 1'b0;
  logic rct_fail;
  logic apt_fail;

  health_tests dut (.*);

  always #100 CLK = ~CLK;

  // seeded generator (splitmix64)
  longint unsigned random_state = 64'd20240611;

  function automatic longint unsigned next_random();
    longint unsigned z;
    random_state += 64'h9e37_79b9_7f4a_7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
    return z ^ (z >> 31);
  endfunction

  function automatic bit random_bit(real p_one);
    longint unsigned threshold = longint'(p_one * 4294967296.0);
    return (next_random() >> 32) < threshold;
  endfunction

  // Reference model: it keeps every sample since reset and recounts the current run
  // and the current window from that history at each new sample.
  bit history[$];
  bit model_rct;
  bit model_apt;
  int model_rct_at;
  int model_apt_at;

  function automatic void model_reset();
    history.delete();
    model_rct = 1'b0;
    model_apt = 1'b0;
    model_rct_at = -1;
    model_apt_at = -1;
  endfunction

  function automatic void model_sample(bit value);
    int n;
    int run;
    int first;
    int match_count;
    history.push_back(value);
    n = history.size();

    run = 0;
    for (int i = n - 1; i >= 0 && history[i] == value && run < RCT_CUTOFF; i--)
      run++;
    if (run >= RCT_CUTOFF && !model_rct) begin
      model_rct = 1'b1;
      model_rct_at = n - 1;
    end

    first = (n - 1) / APT_WINDOW * APT_WINDOW;
    match_count = 0;
    for (int i = first; i < n; i++)
      if (history[i] == history[first])
        match_count++;
    if (match_count >= APT_CUTOFF && !model_apt) begin
      model_apt = 1'b1;
      model_apt_at = n - 1;
    end
  endfunction

  // bookkeeping
  segment_t segment;
  int mismatches[SEGMENTS];
  int expectation_misses;
  int periods;
  int reported;
  bit seen_rct;
  bit seen_apt;

  function automatic bit outputs_differ();
    bit differ = (rct_fail !== model_rct) || (apt_fail !== model_apt);
    if (differ && reported < 20) begin
      $fdisplay(STDERR, "mismatch in %s at %0t: rct_fail %b (model %b), apt_fail %b (model %b), %0d samples since reset",
                segment.name(), $realtime, rct_fail, model_rct, apt_fail, model_apt, history.size());
      reported++;
    end
    return differ;
  endfunction

  function automatic void expect_equal(string what, int actual, int expected);
    if (actual != expected) begin
      $fdisplay(STDERR, "expectation missed in %s: %s is %0d, expected %0d", segment.name(), what, actual, expected);
      expectation_misses++;
    end
  endfunction

  // One bit period. The outputs are compared 1 ns after the rising edge and again at
  // 60 ns. BIT is driven wrong from 1.5 ns and right from 2 ns, and RST_N takes the
  // given level at 50 ns. The falling edge then samples BIT, and so does the model.
  task automatic period(input bit value, input bit in_reset);
    bit differ;
    @(posedge CLK);
    #1;
    differ = outputs_differ();
    seen_rct = rct_fail;
    seen_apt = apt_fail;
    #0.5 BIT = ~value;
    #0.5 BIT = value;
    #48 RST_N = ~in_reset;
    if (in_reset)
      model_reset();
    #10 differ |= outputs_differ();
    @(negedge CLK);
    if (RST_N)
      model_sample(value);
    periods++;
    if (differ)
      mismatches[segment]++;
  endtask

  task automatic begin_segment(segment_t name);
    segment = name;
    period(random_bit(0.5), 1'b1);
  endtask

  // One more period in reset: its first compare sees the last sample's result.
  task automatic end_segment();
    period(random_bit(0.5), 1'b1);
  endtask

  task automatic drive_random(int count, real p_one);
    repeat (count) period(random_bit(p_one), 1'b0);
  endtask

  task automatic drive_constant(int count, bit value);
    repeat (count) period(value, 1'b0);
  endtask

  task automatic drive_alternating(int count);
    for (int i = 0; i < count; i++)
      period(i[0], 1'b0);
  endtask

  // A window whose first sample is the reference and which holds exactly match_count
  // samples equal to it. The match_count are spread evenly, so no run reaches the RCT
  // cutoff, and the last sample of the window is always a match.
  task automatic drive_window(bit reference, int match_count);
    for (int i = 0; i < APT_WINDOW; i++) begin
      bit match = (i == 0) || ((i * (match_count - 1)) / (APT_WINDOW - 1) > ((i - 1) * (match_count - 1)) / (APT_WINDOW - 1));
      period(match ? reference : ~reference, 1'b0);
    end
  endtask

  // clean stream from the model's bit file: one 64-bit word a line, LSB first
  logic [63:0] clean_words[CLEAN_WORDS];

  task automatic read_clean(string path);
    int fd;
    int count;
    string line;
    logic [63:0] word;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open the clean bit file %s", path);
    count = 0;
    while ($fgets(line, fd) > 0) begin
      if (count == CLEAN_WORDS || $sscanf(line, "%h", word) != 1)
        $fatal(1, "%s: line %0d is not one of %0d hex words", path, count + 1, CLEAN_WORDS);
      clean_words[count] = word;
      count++;
    end
    $fclose(fd);
    if (count != CLEAN_WORDS)
      $fatal(1, "%s holds %0d words, expected %0d", path, count, CLEAN_WORDS);
  endtask

  // streams
  bit stuck_flagged;
  bit biased_flagged;
  int biased_window;
  int clean_alarms;
  int total_mismatches;

  initial begin
    string clean_path;
    if (!$value$plusargs("clean=%s", clean_path))
      $fatal(1, "no clean bit file: run with +clean=PATH");
    read_clean(clean_path);
    model_reset();

    begin_segment(STUCK);
    drive_constant(STREAM_BITS, 1'b1);
    expect_equal("RCT alarm sample", model_rct_at, RCT_CUTOFF - 1);
    expect_equal("APT alarm sample", model_apt_at, APT_CUTOFF - 1);
    end_segment();
    stuck_flagged = seen_rct || seen_apt;

    begin_segment(BIASED);
    drive_random(STREAM_BITS, 0.6);
    biased_window = model_apt ? model_apt_at / APT_WINDOW : -1;
    end_segment();
    biased_flagged = seen_apt;

    begin_segment(CLEAN);
    for (int i = 0; i < STREAM_BITS; i++)
      period(clean_words[i / 64][i % 64], 1'b0);
    end_segment();
    clean_alarms = int'(seen_rct) + int'(seen_apt);

    // stuck at 0 from 300 samples into the third window
    begin_segment(TURNS_STUCK);
    drive_random(2 * APT_WINDOW + 300, 0.5);
    drive_constant(1500, 1'b0);
    expect_equal("RCT alarm", int'(model_rct), 1);
    expect_equal("APT alarm", int'(model_apt), 1);
    end_segment();

    // P(1) = 0.6 from 517 samples into the second window
    begin_segment(TURNS_BIASED);
    drive_random(APT_WINDOW + 517, 0.5);
    drive_random(STREAM_BITS - APT_WINDOW - 517, 0.6);
    expect_equal("APT alarm", int'(model_apt), 1);
    end_segment();

    // An RCT alarm, then a reset 400 samples into the second window, then a window
    // that must fail exactly at its last sample, counted from the reset.
    begin_segment(RESET_MID_WINDOW);
    drive_alternating(1300);
    drive_constant(25, 1'b0);
    drive_alternating(APT_WINDOW + 400 - 1325);
    expect_equal("RCT alarm sample before the reset", model_rct_at, 1300 + RCT_CUTOFF - 1);
    repeat (3) period(random_bit(0.5), 1'b1);
    drive_window(1'b0, APT_CUTOFF);
    expect_equal("RCT alarm after the reset", int'(model_rct), 0);
    expect_equal("APT alarm sample after the reset", model_apt_at, APT_WINDOW - 1);
    end_segment();

    // 592 match_count, then a window whose reference is again a match, then 593
    begin_segment(APT_592_593);
    drive_window(1'b1, APT_CUTOFF - 1);
    drive_window(1'b1, APT_CUTOFF);
    expect_equal("APT alarm sample", model_apt_at, 2 * APT_WINDOW - 1);
    expect_equal("RCT alarm", int'(model_rct), 0);
    end_segment();

    // the reference changes from 1 to 0 between windows
    begin_segment(APT_REFERENCE_CHANGE);
    drive_window(1'b1, APT_CUTOFF - 1);
    drive_window(1'b0, APT_CUTOFF - 1);
    drive_window(1'b0, APT_CUTOFF);
    expect_equal("APT alarm sample", model_apt_at, 3 * APT_WINDOW - 1);
    expect_equal("RCT alarm", int'(model_rct), 0);
    end_segment();

    // runs of 21 from the first sample after reset, then a run of 22
    begin_segment(RCT_21_22);
    for (int run = 0; run < 8; run++)
      drive_constant(RCT_CUTOFF - 1, run[0]);
    drive_constant(RCT_CUTOFF, 1'b0);
    expect_equal("RCT alarm sample", model_rct_at, 8 * (RCT_CUTOFF - 1) + RCT_CUTOFF - 1);
    expect_equal("APT alarm", int'(model_apt), 0);
    end_segment();

    // a run of 22 zeros across the first window boundary
    begin_segment(RCT_ACROSS_WINDOW);
    drive_alternating(APT_WINDOW - 10);
    drive_constant(RCT_CUTOFF, 1'b0);
    drive_alternating(200);
    expect_equal("RCT alarm sample", model_rct_at, APT_WINDOW - 10 + RCT_CUTOFF - 1);
    expect_equal("APT alarm", int'(model_apt), 0);
    end_segment();

    total_mismatches = 0;
    for (int s = 0; s < SEGMENTS; s++)
      total_mismatches += mismatches[s];

    $display("failures = %0d", total_mismatches + expectation_misses);
    $display("mismatch_periods = %0d", total_mismatches);
    $display("expectation_misses = %0d", expectation_misses);
    $display("stuck_flagged = %0d", stuck_flagged);
    $display("biased_flagged = %0d", biased_flagged);
    $display("biased_first_window = %0d", biased_window);
    $display("clean_alarms = %0d", clean_alarms);
    $display("periods = %0d", periods);
    for (int s = 0; s < SEGMENTS; s++)
      $display("mismatches_%s = %0d", segment_name(s), mismatches[s]);
    $finish;
  end

  function automatic string segment_name(int s);
    segment_t name = segment_t'(s);
    string text = name.name();
    return text.tolower();
  endfunction

endmodule
