// ============================================================================
// kbs_cal_ratio_tb.sv  Drift ratio divider against a vector file
// ============================================================================

`timescale 1ns/1ps

module kbs_cal_ratio_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [14:0] measured;
  logic [13:0] reference;
  logic        done;
  logic [12:0] ratio;

  kbs_cal_ratio dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .measured  (measured),
    .reference (reference),
    .done      (done),
    .ratio     (ratio)
  );

  always #2 clk = ~clk;

  string path;
  int    file;
  int    m, c;
  int    cycles;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    #5 rst_n = 1'b1;
    while ($fscanf(file, "%d %d\n", m, c) == 2) begin
      @(negedge clk);
      measured  = m[14:0];
      reference = c[13:0];
      start     = 1'b1;
      @(negedge clk);
      start     = 1'b0;
      measured  = '0;
      reference = '0;
      cycles    = 1;
      while (done !== 1'b1 && cycles < 100) begin
        @(negedge clk);
        cycles++;
      end
      $display("ratio %0d %0d = %0d in %0d", m, c, ratio, cycles);
    end
    $fclose(file);
    $finish;
  end

endmodule
