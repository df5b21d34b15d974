// ============================================================================
// kbs_cal_ratio.sv  Drift ratio of the gain table, floor(M 2^F / C)
// ============================================================================

module kbs_cal_ratio #(
  parameter int COUNT_WIDTH = 14,
  parameter int FRACTION    = 12
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [COUNT_WIDTH:0]   measured,     // M, below 2 C
  input  logic [COUNT_WIDTH-1:0] reference,    // C, above 0
  output logic                   done,
  output logic [FRACTION:0]      ratio         // one integer bit
);

  logic [COUNT_WIDTH:0]          remainder;
  logic [COUNT_WIDTH-1:0]        divisor;
  logic [$clog2(FRACTION+3)-1:0] steps_left;   // 1 while done is high

  assign done = (steps_left == 1);

  // M below 2 C keeps the remainder below 2 C after every step
  wire [COUNT_WIDTH:0] difference = remainder - {1'b0, divisor};
  wire                 fits       = remainder >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder  <= '0;
      divisor    <= '0;
      ratio      <= '0;
      steps_left <= '0;
    end else begin
      if (start) begin
        remainder  <= measured;
        divisor    <= reference;
        ratio      <= '0;
        steps_left <= $bits(steps_left)'(FRACTION + 2);

      // restoring division, one ratio bit a cycle from the integer bit down
      end else if (steps_left > 1) begin
        remainder  <= (fits ? difference : remainder) << 1;
        ratio      <= {ratio[FRACTION-1:0], fits};
        steps_left <= steps_left - 1'b1;
      end else begin
        steps_left <= '0;
      end
    end
  end

endmodule
