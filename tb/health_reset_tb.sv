// Reset test of health_tests in Icarus: no output may be unknown once reset is applied
module health_reset_tb;
  timeunit 1ns;
  timeprecision 1ps;

  logic CLK;
  logic RST_N;
  logic BIT;
  wire rct_fail;
  wire apt_fail;

  health_tests dut (.*);

  int unknown_outputs;
  int output_checks;
  int seed = 17;

  task automatic check_outputs();
    if ($isunknown(rct_fail)) unknown_outputs++;
    if ($isunknown(apt_fail)) unknown_outputs++;
    output_checks += 2;
  endtask

  // one bit period: BIT is unknown until 2 ns after the rising edge
  task automatic period(input logic value);
    CLK = 1'b1;
    BIT = 1'bx;
    #1 check_outputs();
    #1 BIT = value;
    #98 CLK = 1'b0;
    #1 check_outputs();
    #99;
  endtask

  // every register of the design back to unknown
  task automatic scramble_state();
    force dut.sample = 1'bx;
    force dut.sample_valid = 1'bx;
    force dut.rct_value = 1'bx;
    force dut.rct_count = 'x;
    force dut.rct_fail = 1'bx;
    force dut.apt_value = 1'bx;
    force dut.apt_index = 'x;
    force dut.apt_count = 'x;
    force dut.apt_fail = 1'bx;
    #1;
    release dut.sample;
    release dut.sample_valid;
    release dut.rct_value;
    release dut.rct_count;
    release dut.rct_fail;
    release dut.apt_value;
    release dut.apt_index;
    release dut.apt_count;
    release dut.apt_fail;
  endtask

  // Reset with CLK and BIT unknown, then a clock in reset, then release 50 ns after a
  // rising edge and a stream that sets both alarms.
  task automatic reset_and_run();
    CLK = 1'bx;
    BIT = 1'bx;
    #10 RST_N = 1'b0;
    #10 check_outputs();
    CLK = 1'b0;
    #100;
    repeat (4) period(1'bx);
    CLK = 1'b1;
    #50 RST_N = 1'b1;
    #50 CLK = 1'b0;
    #100;
    repeat (2000) period($random(seed));
    repeat (2100) period(1'b1);
    if (rct_fail !== 1'b1 || apt_fail !== 1'b1)
      $fatal(1, "a stuck stream left rct_fail %b and apt_fail %b", rct_fail, apt_fail);
  endtask

  initial begin
    unknown_outputs = 0;
    output_checks = 0;

    // from power-up, every register unknown
    reset_and_run();

    // from a running state with every register made unknown
    scramble_state();
    RST_N = 1'bx;
    reset_and_run();

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("output_checks = %0d", output_checks);
    $finish(0);
  end

endmodule
