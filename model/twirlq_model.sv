// Timed model of the twirlq channel, after "A 3.3-Gb/s SPAD-Based Quantum Random
// Number Generator", sections II-B and III. SPAD arrivals come from a seeded Poisson
// generator or from an arrival file, and every arrival within a dead time of the last
// detection is dropped. Each detection toggles q, whose edges are a step followed by
// the mid-rail slope. The latch holds q a fixed time after every rising CLK edge and
// compares it with eta*VDD, so the bits carry the bias of equation (1).
module twirlq_model;

  localparam int STDERR = 32'h8000_0002;
  localparam real UNIT = 1.0 / 9007199254740992.0;
  localparam real LN2 = 0.6931471805599453094;
  localparam int KEY_COUNT = 12;

  // channel parameters, SI units
  string keys [KEY_COUNT] = '{"vdd", "dead_time", "arrival_rate", "rise_delay", "rise_step",
                              "rise_slope", "fall_delay", "fall_step", "fall_slope", "eta",
                              "clock_period", "hold"};
  real values [string];
  real vdd, dead_time, arrival_rate, eta, clock_period, hold;
  real rise_delay, rise_step, rise_slope;
  real fall_delay, fall_step, fall_slope;
  real tau_rise, tau_fall;

  // summary
  longint unsigned arrivals, detections, toggles, bits, ones;
  real simulated;

  task automatic fail(string message);
    $fdisplay(STDERR, "twirlq_model: %s", message);
    $fatal(1);
  endtask

  // text helpers
  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  // a decimal number such as 1.2, -3e-9 or .5, and nothing after it
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    int n = text.len();
    if (i < n && (text[i] == "+" || text[i] == "-")) i++;
    while (i < n && is_digit(text[i])) begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 18) return 0;
    foreach (text[i]) if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic longint unsigned count_value(string text);
    longint unsigned value = 0;
    foreach (text[i]) value = value * 10 + longint'(text[i]) - 48;
    return value;
  endfunction

  // Natural log for the arrival intervals, in plain arithmetic so that the bits do not
  // depend on the C library, and faster than its log. The mantissa m is split by its
  // top 10 bits, ln(m) = ln(1/w) + ln(m w) with w near 1/m, and ln(m w) is a short
  // series because |m w - 1| < 5e-4. -ln(u) comes within 2e-15 of the C library's.
  real log_table [1024];
  real log_scale [1024];

  function automatic real series_log(real x);
    real y = (x - 1.0) / (x + 1.0);
    real power = y;
    real sum = 0.0;
    for (int k = 1; k < 60; k += 2) begin
      sum += power / real'(k);
      power *= y * y;
    end
    return 2.0 * sum;
  endfunction

  task automatic fill_log_table();
    for (int j = 0; j < 1024; j++) begin
      log_scale[j] = 1.0 / (1.0 + (real'(j) + 0.5) / 1024.0);
      log_table[j] = -series_log(log_scale[j]);
    end
  endtask

  function automatic real minus_log(real u);
    logic [62:0] pattern = 63'($realtobits(u));
    logic [10:0] exponent = pattern[62:52];
    logic [9:0] j = pattern[51:42];
    real r = $bitstoreal({12'h3ff, pattern[51:0]}) * log_scale[j] - 1.0;
    real r2 = r * r;
    real series = (r + r2 * (-0.5 + r * (1.0 / 3.0))) - 0.25 * (r2 * r2);
    return -(real'(int'(exponent) - 1023) * LN2 + log_table[j] + series);
  endfunction

  // parameter file, one "name = value" a line, "#" starts a comment line
  task automatic read_params(string path);
    int fd;
    int number = 0;
    int split;
    string line, name, text;
    bit known;

    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open parameter file ", path});
    while ($fgets(line, fd) != 0) begin
      number++;
      line = trim(line);
      if (line.len() == 0 || line[0] == "#") continue;
      split = -1;
      foreach (line[i]) if (split < 0 && line[i] == "=") split = i;
      if (split <= 0) fail($sformatf("%s:%0d: expected name = value, got '%s'", path, number, line));
      name = trim(line.substr(0, split - 1));
      text = split + 1 < line.len() ? trim(line.substr(split + 1, line.len() - 1)) : "";
      known = 0;
      foreach (keys[k]) if (keys[k] == name) known = 1;
      if (!known) fail($sformatf("%s:%0d: unknown parameter '%s'", path, number, name));
      if (values.exists(name)) fail($sformatf("%s:%0d: '%s' given twice", path, number, name));
      if (!is_number(text)) fail($sformatf("%s:%0d: '%s' is not a number: '%s'", path, number, name, text));
      values[name] = text.atoreal();
    end
    $fclose(fd);
    foreach (keys[k])
      if (!values.exists(keys[k])) fail($sformatf("%s: parameter '%s' is missing", path, keys[k]));

    vdd = values["vdd"];
    dead_time = values["dead_time"];
    arrival_rate = values["arrival_rate"];
    rise_delay = values["rise_delay"];
    rise_step = values["rise_step"];
    rise_slope = values["rise_slope"];
    fall_delay = values["fall_delay"];
    fall_step = values["fall_step"];
    fall_slope = values["fall_slope"];
    eta = values["eta"];
    clock_period = values["clock_period"];
    hold = values["hold"];

    if (!(vdd > 0)) fail($sformatf("%s: vdd must be positive", path));
    if (!(dead_time > 0)) fail($sformatf("%s: dead_time must be positive", path));
    if (!(arrival_rate > 0)) fail($sformatf("%s: arrival_rate must be positive", path));
    if (!(clock_period > 0)) fail($sformatf("%s: clock_period must be positive", path));
    if (!(eta > 0 && eta < 1)) fail($sformatf("%s: eta must lie between 0 and 1", path));
    if (!(hold > -0.5 * clock_period && hold < 0.5 * clock_period))
      fail($sformatf("%s: hold must lie within half a clock period of the edge", path));
    if (!(rise_slope > 0 && fall_slope > 0)) fail($sformatf("%s: edge slopes must be positive", path));
    if (!(rise_delay >= 0 && fall_delay >= 0)) fail($sformatf("%s: edge delays must not be negative", path));
    // A step below zero is an edge that starts slower than its mid-rail slope.
    if (!(rise_step > -vdd && rise_step < vdd && fall_step > -vdd && fall_step < vdd))
      fail($sformatf("%s: edge steps must lie within vdd of zero", path));

    // Crossing delays of eta*VDD. Below an edge's step the bracket goes negative and
    // the crossing comes before the step, as eta carries the latch's own threshold.
    tau_rise = rise_delay + (eta * vdd - rise_step) / rise_slope;
    tau_fall = fall_delay + ((1.0 - eta) * vdd - fall_step) / fall_slope;

    // The latch looks only at the last toggle, which holds while every edge crosses
    // eta*VDD within the dead time.
    if (!(tau_rise >= 0 && tau_rise < dead_time && tau_fall >= 0 && tau_fall < dead_time))
      fail($sformatf("%s: crossing delays %g and %g s must lie from 0 to the dead time",
                     path, tau_rise, tau_fall));
  endtask

  // splitmix64, then an exponential interval of unit mean
  longint unsigned random_state;

  function automatic real exponential();
    longint unsigned z;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return minus_log((real'(z >> 11) + 0.5) * UNIT);
  endfunction

  // Seeded arrivals, bits sampled at every CLK edge from one period on and written as
  // 64-bit hex words, bit i of the stream in bit i mod 64 of word i / 64.
  task automatic run_generator(longint unsigned seed, longint unsigned wanted, string path);
    longint unsigned word = 0;
    longint unsigned count = 0;
    longint unsigned words [];
    real mean_interval = 1.0 / arrival_rate;
    real interval;
    real t = 0.0;
    real ready = 0.0;
    real last_detection = -1.0;
    real next_edge = clock_period;
    real held = clock_period + hold;
    real never = 1.0e300;
    real age;
    bit high = 0;
    bit sample;
    int fd;

    fd = $fopen(path, "w");
    if (fd == 0) fail({"cannot write bits file ", path});
    words = new[int'((wanted + 63) / 64)];

    random_state = seed;
    interval = exponential() * mean_interval;
    while (count < wanted) begin
      t = t + interval;

      // The next interval is drawn before the detection test, which is a coin toss for
      // the branch predictor, so that a wrong guess does not wait for the log.
      interval = exponential() * mean_interval;

      // Hold instants before this arrival. q's edges never overlap, so q against
      // eta*VDD comes down to the age of the last toggle against its crossing delay.
      while (t >= held) begin
        age = held - last_detection;
        sample = high ? age >= tau_rise : age < tau_fall;
        word = word | (longint'(sample) << count[5:0]);
        ones += longint'(sample);
        count++;
        if (count[5:0] == 0) begin
          words[count[63:6] - 1] = word;
          word = 0;
        end
        next_edge = count < wanted ? real'(count + 1) * clock_period : never;
        held = next_edge + hold;
      end
      if (count == wanted) break;

      // non-paralyzable dead time
      arrivals++;
      if (t >= ready) begin
        detections++;
        high = !high;
        last_detection = t;
        ready = t + dead_time;
      end
    end
    if (count[5:0] != 0) words[count[63:6]] = word;
    foreach (words[i]) $fwrite(fd, "%016h\n", words[i]);
    $fclose(fd);

    bits = count;
    simulated = real'(wanted) * clock_period;
    toggles = detections;
    if (detections > 0 && last_detection + (high ? tau_rise : tau_fall) > simulated) toggles--;
  endtask

  // Arrivals from a file, one time in seconds a line. The detector runs over the whole
  // file, and arrivals, detections and q's crossings of eta*VDD are counted inside
  // [start, stop].
  task automatic run_file(string path, real start, real stop);
    int fd;
    int number = 0;
    longint unsigned lines = 0;
    string line, text;
    real t, previous, crossing;
    real ready = 0.0;
    bit high = 0;
    bit first = 1;

    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open arrival file ", path});
    while ($fgets(line, fd) != 0) begin
      number++;
      text = trim(line);
      if (text.len() == 0) continue;
      if (!is_number(text)) fail($sformatf("%s:%0d: not a time: '%s'", path, number, text));
      t = text.atoreal();
      if (!first && t <= previous) fail($sformatf("%s:%0d: times must increase", path, number));
      if (first) ready = t;
      first = 0;
      previous = t;
      lines++;

      if (t >= start && t <= stop) arrivals++;
      if (t >= ready) begin
        high = !high;
        ready = t + dead_time;
        if (t >= start && t <= stop) detections++;
        crossing = t + (high ? tau_rise : tau_fall);
        if (crossing >= start && crossing <= stop) toggles++;
      end
    end
    $fclose(fd);
    if (lines == 0) fail($sformatf("arrival file %s holds no arrivals", path));
    simulated = stop - start;
  endtask

  initial begin
    string params_path, out_path, arrivals_path, text;
    longint unsigned seed, wanted;
    real start, stop;

    fill_log_table();
    if (!$value$plusargs("params=%s", params_path)) fail("no +params=FILE given");
    read_params(params_path);

    if ($value$plusargs("arrivals=%s", arrivals_path)) begin
      if ($test$plusargs("bits=") || $test$plusargs("seed=") || $test$plusargs("out="))
        fail("+arrivals takes no +seed, +bits or +out");
      if (!$value$plusargs("start=%s", text) || !is_number(text)) fail("+arrivals needs +start=SECONDS");
      start = text.atoreal();
      if (!$value$plusargs("stop=%s", text) || !is_number(text)) fail("+arrivals needs +stop=SECONDS");
      stop = text.atoreal();
      if (!(stop > start)) fail($sformatf("empty window [%g, %g]", start, stop));
      run_file(arrivals_path, start, stop);
    end else begin
      if (!$value$plusargs("seed=%s", text) || !is_count(text)) fail("no +seed=N given (a decimal integer)");
      seed = count_value(text);
      if (!$value$plusargs("bits=%s", text) || !is_count(text)) fail("no +bits=N given (a decimal integer)");
      wanted = count_value(text);
      if (wanted == 0 || wanted > 64'd100_000_000_000) fail("+bits must lie from 1 to 1e11");
      if (!$value$plusargs("out=%s", out_path)) fail("no +out=FILE given for the bits");
      run_generator(seed, wanted, out_path);
    end

    $display("arrivals = %0d", arrivals);
    $display("detections = %0d", detections);
    $display("toggles = %0d", toggles);
    $display("bits = %0d", bits);
    $display("ones = %0d", ones);
    $display("simulated_s = %.9e", simulated);
  end

endmodule
