// Continuous health tests of NIST SP 800-90B, section 4.4, on the latched bit stream.
// BIT is valid only from 2 ns after the rising CLK edge, so we register it once on the
// falling edge, and both tests count from that register on the next rising edge.
// rct_fail and apt_fail are sticky until RST_N is asserted.
module health_tests (
  input  logic CLK,
  input  logic RST_N,
  input  logic BIT,
  output logic rct_fail,
  output logic apt_fail
);

  `include "health_cutoffs.svh"

  localparam int RCT_BITS = $clog2(RCT_CUTOFF + 1);
  localparam int APT_BITS = $clog2(APT_WINDOW);
  localparam int COUNT_BITS = $clog2(APT_CUTOFF + 1);

  // falling-edge sample register
  logic sample;
  logic sample_valid;

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sample <= 1'b0;
      sample_valid <= 1'b0;
    end else begin
      sample <= BIT;
      sample_valid <= 1'b1;
    end
  end

  // repetition count test
  logic                rct_value;
  logic [RCT_BITS-1:0] rct_count;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rct_value <= 1'b0;
      rct_count <= '0;
      rct_fail  <= 1'b0;
    end else if (sample_valid) begin
      if (rct_count == '0 || sample != rct_value) begin
        rct_value <= sample;
        rct_count <= RCT_BITS'(1);
      end else if (rct_count < RCT_BITS'(RCT_CUTOFF)) begin
        rct_count <= rct_count + 1'b1;
        if (rct_count == RCT_BITS'(RCT_CUTOFF - 1))
          rct_fail <= 1'b1;
      end
    end
  end

  // adaptive proportion test
  logic                  apt_value;
  logic [APT_BITS-1:0]   apt_index;
  logic [COUNT_BITS-1:0] apt_count;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      apt_value <= 1'b0;
      apt_index <= '0;
      apt_count <= '0;
      apt_fail  <= 1'b0;
    end else if (sample_valid) begin
      apt_index <= (apt_index == APT_BITS'(APT_WINDOW - 1)) ? '0 : apt_index + 1'b1;
      if (apt_index == '0) begin
        apt_value <= sample;
        apt_count <= COUNT_BITS'(1);
      end else if (sample == apt_value && apt_count < COUNT_BITS'(APT_CUTOFF)) begin
        apt_count <= apt_count + 1'b1;
        if (apt_count == COUNT_BITS'(APT_CUTOFF - 1))
          apt_fail <= 1'b1;
      end
    end
  end

endmodule
