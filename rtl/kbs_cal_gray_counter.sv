// ============================================================================
// kbs_cal_gray_counter.sv  Gray counter of the divider output
// ============================================================================

module kbs_cal_gray_counter #(
  parameter int WIDTH = 14
) (
  input  logic             div_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             div_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  kbs_cal_reset_sync u_reset_sync (
    .clk        (div_clk),
    .rst_n      (rst_n),
    .rst_sync_n (div_rst_n)
  );

  assign binary_next = binary + 1'b1;

  // only the registered Gray value leaves this clock domain
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
