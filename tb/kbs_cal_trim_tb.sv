// ============================================================================
// kbs_cal_trim_tb.sv  Rounding divider against a vector file
// ============================================================================

`timescale 1ns/1ps

module kbs_cal_trim_tb;

  localparam int NUM_WIDTH = 23;
  localparam int DEN_WIDTH = 17;
  localparam int QUOTIENT  = 14;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic                 start = 1'b0;
  logic [NUM_WIDTH-1:0] numerator;
  logic [DEN_WIDTH-1:0] denominator;
  logic                 done;
  logic [QUOTIENT-1:0]  quotient;
  logic                 overflow;

  kbs_cal_trim #(.NUM_WIDTH(NUM_WIDTH), .DEN_WIDTH(DEN_WIDTH), .QUOTIENT(QUOTIENT)) dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .numerator   (numerator),
    .denominator (denominator),
    .done        (done),
    .quotient    (quotient),
    .overflow    (overflow)
  );

  always #2 clk = ~clk;

  string path;
  int    file;
  int    a, b;
  int    cycles;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    #5 rst_n = 1'b1;
    while ($fscanf(file, "%d %d\n", a, b) == 2) begin
      @(negedge clk);
      numerator   = NUM_WIDTH'(a);
      denominator = DEN_WIDTH'(b);
      start       = 1'b1;
      @(negedge clk);
      start  = 1'b0;
      cycles = 1;
      while (done !== 1'b1 && cycles < 100) begin
        @(negedge clk);
        cycles++;
      end
      $display("divide %0d %0d = %0d overflow %0d in %0d", a, b, quotient, overflow, cycles);
    end
    $fclose(file);
    $finish;
  end

endmodule
