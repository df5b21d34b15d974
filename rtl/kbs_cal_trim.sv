// ============================================================================
// kbs_cal_trim.sv  Pump trim from the gain table, round(K N / dC)
// ============================================================================

module kbs_cal_trim #(
  parameter int COUNT_WIDTH = 14
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [9:0]             target,        // K
  input  logic [4:0]             divide_ratio,  // N
  input  logic [COUNT_WIDTH-1:0] difference,    // C_high - C_ref, above 0
  output logic                   done,
  output logic [5:0]             trim
);

  localparam int NUM_WIDTH = 17;
  localparam int QUOTIENT  = 7;
  localparam int DIV_WIDTH = COUNT_WIDTH + QUOTIENT + 1;

  // half-up rounding: (2 K N + dC) / (2 dC)
  logic [NUM_WIDTH-1:0]             remainder;
  logic [DIV_WIDTH-1:0]             divisor;
  logic [QUOTIENT-1:0]              quotient;
  logic [$clog2(QUOTIENT+1)-1:0]    step;
  logic                             busy;
  logic                             overflow;

  wire [NUM_WIDTH-1:0] numerator =
    (NUM_WIDTH'(target) * NUM_WIDTH'(divide_ratio) << 1) + NUM_WIDTH'(difference);
  wire [DIV_WIDTH-1:0] shifted = divisor >> step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      step      <= '0;
      busy      <= 1'b0;
      overflow  <= 1'b0;
      done      <= 1'b0;
      trim      <= 6'd1;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder <= numerator;
        divisor   <= DIV_WIDTH'(difference) << QUOTIENT;     // 2 dC << 6
        quotient  <= '0;
        step      <= '0;
        busy      <= 1'b1;
        overflow  <= (DIV_WIDTH'(numerator) >= (DIV_WIDTH'(difference) << (QUOTIENT + 1)));

      // restoring division, one quotient bit a cycle
      end else if (busy) begin
        if (step == QUOTIENT[$bits(step)-1:0]) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (overflow || quotient > 7'd63)
            trim <= 6'd63;
          else if (quotient == 7'd0)
            trim <= 6'd1;
          else
            trim <= quotient[5:0];
        end else begin
          if (DIV_WIDTH'(remainder) >= shifted) begin
            remainder <= remainder - shifted[NUM_WIDTH-1:0];
            quotient  <= {quotient[QUOTIENT-2:0], 1'b1};
          end else begin
            quotient  <= {quotient[QUOTIENT-2:0], 1'b0};
          end
          step <= step + 1'b1;
        end
      end
    end
  end

endmodule
