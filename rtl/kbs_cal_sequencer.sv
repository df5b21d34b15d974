// ============================================================================
// kbs_cal_sequencer.sv  Bias and filter start-up sequencer
// ============================================================================

module kbs_cal_sequencer #(
  parameter int BIAS_CYCLES   = 64,
  parameter int FILTER_CYCLES = 16
) (
  input  logic clk,
  input  logic rst_n,
  output logic bias_en,
  output logic lf_en,
  output logic ready
);

  localparam int TOTAL = BIAS_CYCLES + FILTER_CYCLES;

  logic [$clog2(TOTAL+1)-1:0] cycles;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles  <= '0;
      bias_en <= 1'b0;
      lf_en   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= 1'b1;
      if (cycles != TOTAL[$bits(cycles)-1:0])
        cycles <= cycles + 1'b1;
      if (cycles >= BIAS_CYCLES[$bits(cycles)-1:0])
        lf_en <= 1'b1;
      if (cycles == TOTAL[$bits(cycles)-1:0])
        ready <= 1'b1;
    end
  end

endmodule
