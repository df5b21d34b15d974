// ============================================================================
// kbs_pll_check_tb.sv  Behavioural PLL under fixed controls
// ============================================================================

`timescale 1ps/1fs

module kbs_pll_check_tb;

  logic       ref_clk, div_clk;
  logic       bias_en, lf_en, preset, vsel, pfd_en, cp_en, ref_en, fb_en;
  logic [2:0] band;
  logic [5:0] trim;
  logic [1:0] msel;

  kbs_pll_model pll (
    .ref_clk (ref_clk),
    .div_clk (div_clk),
    .bias_en (bias_en),
    .lf_en   (lf_en),
    .preset  (preset),
    .vsel    (vsel),
    .pfd_en  (pfd_en),
    .cp_en   (cp_en),
    .ref_en  (ref_en),
    .fb_en   (fb_en),
    .band    (band),
    .trim    (trim),
    .msel    (msel)
  );

  // --------------------------------------------------------------------------
  // Controls from plusargs
  // --------------------------------------------------------------------------

  int  cycles        = 100;
  int  window_start  = 64;
  int  window        = 2048;
  int  watch_start   = 0;
  int  edges_printed = 0;
  int  msel_cycle    = -1;
  logic [1:0] msel_next = 2'b00;
  int  band_cycle    = -1;
  logic [2:0] band_next = 3'd0;
  real knob;

  initial begin
    bias_en = 1'b1;
    lf_en   = 1'b1;
    preset  = 1'b0;
    vsel    = 1'b0;
    pfd_en  = 1'b1;
    cp_en   = 1'b1;
    ref_en  = 1'b1;
    fb_en   = 1'b1;
    band    = 3'd0;
    trim    = 6'd0;
    msel    = 2'b01;
    void'($value$plusargs("bias_en=%d", bias_en));
    void'($value$plusargs("lf_en=%d", lf_en));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("vsel=%d", vsel));
    void'($value$plusargs("pfd_en=%d", pfd_en));
    void'($value$plusargs("cp_en=%d", cp_en));
    void'($value$plusargs("ref_en=%d", ref_en));
    void'($value$plusargs("fb_en=%d", fb_en));
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("trim=%d", trim));
    void'($value$plusargs("msel=%d", msel));
    if ($value$plusargs("start_phase=%f", knob))     pll.start_phase     = knob;
    if ($value$plusargs("freq_scale=%f", knob))      pll.freq_scale      = knob;
    if ($value$plusargs("freq_ceiling_hz=%f", knob)) pll.freq_ceiling_hz = knob;
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("window_start=%d", window_start));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("watch_start=%d", watch_start));
    void'($value$plusargs("edges=%d", edges_printed));
    void'($value$plusargs("msel_cycle=%d", msel_cycle));
    void'($value$plusargs("msel_next=%d", msel_next));
    void'($value$plusargs("band_cycle=%d", band_cycle));
    void'($value$plusargs("band_next=%d", band_next));
  end

  // --------------------------------------------------------------------------
  // Edges and counts
  // --------------------------------------------------------------------------

  int  ref_count;
  int  div_count;
  int  window_count;
  real vctrl_max;
  real vctrl_min;
  bit  watching;

  task automatic watch_vctrl();
    if (!watching) begin
      vctrl_max = pll.vctrl_v;
      vctrl_min = pll.vctrl_v;
      watching  = 1;
    end
    if (pll.vctrl_v > vctrl_max) vctrl_max = pll.vctrl_v;
    if (pll.vctrl_v < vctrl_min) vctrl_min = pll.vctrl_v;
  endtask

  initial begin
    ref_count = 0;
    forever begin
      @(posedge ref_clk);
      ref_count++;
      if (ref_count <= edges_printed) $display("ref_edge_ps = %.6f", $realtime);
      if (ref_count == msel_cycle) msel = msel_next;
      if (ref_count == band_cycle) band = band_next;
      if (ref_count >= watch_start) watch_vctrl();
    end
  end

  initial begin
    div_count = 0;
    window_count = 0;
    forever begin
      @(posedge div_clk);
      div_count++;
      if (ref_count >= window_start && ref_count < window_start + window) window_count++;
      if (div_count <= edges_printed) begin
        $display("div_edge_ps = %.6f", $realtime);
        $display("error_ps = %.6f", pll.last_error_ps);
      end
    end
  end

  // vctrl_v changes at model events only, so every extreme is seen here
  initial begin
    watching = 0;
    forever begin
      @(pll.vctrl_v);
      if (ref_count >= watch_start) watch_vctrl();
    end
  end

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  initial begin
    #0;
    wait (ref_count >= cycles);
    #1;
    $display("window_count = %0d", window_count);
    $display("divider_edges = %0d", pll.divider_edges);
    $display("ref_edges = %0d", pll.ref_edges);
    $display("slips = %0d", pll.slips);
    $display("illegal_msel = %0d", pll.illegal_msel);
    $display("vctrl_max_v = %.9f", vctrl_max);
    $display("vctrl_min_v = %.9f", vctrl_min);
    $display("vctrl_end_v = %.9f", pll.vctrl_v);
    $display("frequency_hz = %.3f", pll.frequency_hz);
    $display("end_ps = %.3f", $realtime);
    $finish;
  end

endmodule
