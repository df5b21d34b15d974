// ============================================================================
// kbs_cal_trim_tb.sv  Trim divider against a vector file
// ============================================================================

`timescale 1ns/1ps

module kbs_cal_trim_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [9:0]  target;
  logic [4:0]  divide_ratio;
  logic [13:0] difference;
  logic        done;
  logic [5:0]  trim;

  kbs_cal_trim dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .target       (target),
    .divide_ratio (divide_ratio),
    .difference   (difference),
    .done         (done),
    .trim         (trim)
  );

  always #2 clk = ~clk;

  string path;
  int    file;
  int    k, n, d;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    #5 rst_n = 1'b1;
    while ($fscanf(file, "%d %d %d\n", k, n, d) == 3) begin
      @(negedge clk);
      target       = k[9:0];
      divide_ratio = n[4:0];
      difference   = d[13:0];
      start        = 1'b1;
      @(negedge clk);
      start = 1'b0;
      @(posedge done);
      #1 $display("trim %0d %0d %0d = %0d", k, n, d, trim);
    end
    $fclose(file);
    $finish;
  end

endmodule
