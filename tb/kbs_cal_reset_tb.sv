// ============================================================================
// kbs_cal_reset_tb.sv  Reset test of the calibration logic, four-state
// ============================================================================

`timescale 1ps/1fs

module kbs_cal_reset_tb;

  logic       clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       div_running = 1'b0;
  logic       rst_n;
  logic [2:0] reg_address = 3'd0;
  logic [7:0] reg_write_data = 8'd0;
  logic       reg_write = 1'b0;

  logic [7:0] reg_read_data;
  logic       bias_en, lf_en, preset, vsel, pfd_en, cp_en, ref_en, fb_en;
  logic [2:0] band;
  logic [5:0] trim;
  logic [1:0] msel;
  logic       lock, cal_busy, cal_fail;

  kbs_cal dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .div_clk        (div_clk),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .bias_en        (bias_en),
    .lf_en          (lf_en),
    .preset         (preset),
    .vsel           (vsel),
    .pfd_en         (pfd_en),
    .cp_en          (cp_en),
    .ref_en         (ref_en),
    .fb_en          (fb_en),
    .band           (band),
    .trim           (trim),
    .msel           (msel),
    .lock           (lock),
    .cal_busy       (cal_busy),
    .cal_fail       (cal_fail)
  );

  // reference 250 MHz, divider output 247 MHz and unrelated
  always #2000 clk = ~clk;
  always #2024 if (div_running) div_clk = ~div_clk;

  localparam int OUTPUT_BITS = 30;

  wire [OUTPUT_BITS-1:0] outputs = {reg_read_data, bias_en, lf_en, preset, vsel,
                                    pfd_en, cp_en, ref_en, fb_en, band, trim, msel, lock,
                                    cal_busy, cal_fail};

  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  bit                     sampling = 1'b0;

  // every output bit, at every reference edge from the first edge in reset
  always @(clk) begin
    if (sampling) begin
      #1;
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          unknown_seen[bit_index] = 1'b1;
    end
  end

  int unknown_outputs;

  initial begin
    // reset from power-up with the divider dead, outputs watched from the
    // first reference edge in reset
    #100 rst_n = 1'b0;
    @(posedge clk);
    sampling = 1'b1;
    repeat (4) @(posedge clk);
    #700 rst_n = 1'b1;

    // divider starts after reset, every register address read
    repeat (20) @(posedge clk);
    div_running = 1'b1;
    for (int address = 0; address < 8; address++) begin
      @(negedge clk);
      reg_address = address[2:0];
      repeat (4) @(posedge clk);
    end

    // second reset in the middle of the gain table
    repeat (3000) @(posedge clk);
    #1300 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #500 rst_n = 1'b1;
    repeat (400) @(posedge clk);

    unknown_outputs = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (unknown_seen[bit_index]) unknown_outputs++;
    $display("unknown_bits = %b", unknown_seen);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
