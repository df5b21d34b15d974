// ============================================================================
// kbs_cal_trim.sv  Rounding divider of the pump trim, round(A / B)
// ============================================================================

module kbs_cal_trim #(
  parameter int NUM_WIDTH = 23,
  parameter int DEN_WIDTH = 17,
  parameter int QUOTIENT  = 14
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [NUM_WIDTH-1:0] numerator,
  input  logic [DEN_WIDTH-1:0] denominator,   // held while dividing
  output logic                 done,
  output logic [QUOTIENT-1:0]  quotient,      // all ones on overflow
  output logic                 overflow
);

  // One step more than the quotient has bits, so the first quotient bit is
  // the overflow. The denominator is read on every step, not held here, so
  // the caller must keep it steady until done.
  localparam int STEPS     = QUOTIENT + 1;
  localparam int ROUNDED   = NUM_WIDTH + 2;
  localparam int REM_WIDTH = (DEN_WIDTH + 1 > ROUNDED - STEPS) ? DEN_WIDTH + 1 : ROUNDED - STEPS;

  // half-up rounding: (2 A + B) / (2 B)
  logic [REM_WIDTH-1:0]       remainder;     // below 2 B once past the first step
  logic [STEPS-1:0]           bits;          // dividend bits out, quotient bits in
  logic [$clog2(STEPS+1)-1:0] steps_left;

  wire [ROUNDED-1:0]   rounded = {numerator, 1'b0} + ROUNDED'(denominator);
  wire [REM_WIDTH:0]   shifted = {remainder, bits[STEPS-1]};
  wire [REM_WIDTH:0]   twice   = (REM_WIDTH+1)'({denominator, 1'b0});
  wire                 fits    = shifted >= twice;

  assign overflow = bits[STEPS-1];
  assign quotient = overflow ? '1 : bits[QUOTIENT-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder  <= '0;
      bits       <= '0;
      steps_left <= '0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder  <= REM_WIDTH'(rounded >> STEPS);
        bits       <= rounded[STEPS-1:0];
        steps_left <= STEPS[$bits(steps_left)-1:0];

      // restoring division, one quotient bit a cycle
      end else if (steps_left != '0) begin
        remainder  <= REM_WIDTH'(fits ? shifted - twice : shifted);
        bits       <= {bits[STEPS-2:0], fits};
        steps_left <= steps_left - 1'b1;
        done       <= (steps_left == 1);
      end
    end
  end

endmodule
