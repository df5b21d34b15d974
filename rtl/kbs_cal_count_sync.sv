// ============================================================================
// kbs_cal_count_sync.sv  Divider count sampled on the falling reference edge
// ============================================================================

module kbs_cal_count_sync #(
  parameter int WIDTH = 14
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] stage1;
  logic [WIDTH-1:0] stage2;
  logic [WIDTH-1:0] binary;

  // Sampled half a period from the rising edge, on which the locked divider
  // edge lands, so the counter never changes at the sampling instant in lock.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
    end else begin
      stage1 <= gray;
      stage2 <= stage1;
    end
  end

  // Gray to binary
  always_comb begin
    binary[WIDTH-1] = stage2[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index+1] ^ stage2[bit_index];
  end

  // Only the conversion sits in the half period after the falling edge. The
  // count is registered on the rising edge, so the window arithmetic that
  // follows has a whole period, at one cycle more latency.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= binary;
  end

endmodule
