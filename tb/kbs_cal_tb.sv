// ============================================================================
// kbs_cal_tb.sv  Self-checking testbench of the calibration logic
// ============================================================================

`timescale 1ps/1fs

module kbs_cal_tb;

  // --------------------------------------------------------------------------
  // Logic and behavioural PLL
  // --------------------------------------------------------------------------

  logic       clk;
  logic       div_clk;
  logic       rst_n;
  logic [2:0] reg_address;
  logic [7:0] reg_write_data;
  logic       reg_write;
  logic [7:0] reg_read_data;
  logic       bias_en, lf_en, preset, vsel, pfd_en, cp_en;
  logic [2:0] band;
  logic [5:0] trim;
  logic [1:0] msel;
  logic       lock, cal_busy, cal_fail;

  kbs_pll_model pll (
    .ref_clk (clk),
    .div_clk (div_clk),
    .bias_en (bias_en),
    .lf_en   (lf_en),
    .preset  (preset),
    .vsel    (vsel),
    .pfd_en  (pfd_en),
    .cp_en   (cp_en),
    .band    (band),
    .trim    (trim),
    .msel    (msel)
  );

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
    .band           (band),
    .trim           (trim),
    .msel           (msel),
    .lock           (lock),
    .cal_busy       (cal_busy),
    .cal_fail       (cal_fail)
  );

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] STATUS   = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] TRIM     = 3'd3;
  localparam logic [2:0] TARGET_L = 3'd4;
  localparam logic [2:0] LOCKCFG  = 3'd5;
  localparam logic [2:0] TARGET_H = 3'd6;

  localparam real USABLE_MARGIN = 0.18;      // usable vctrl: 0.18 V to vdd - 0.18 V
  localparam real TABLE_STEP    = 0.06;      // nominal vhigh - vref
  localparam real CYCLE_PS      = 4000.0;

  string case_name;
  int    checks;
  int    failures;
  int    dr4_violations;
  int    seed;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("check failed: %s: %s at %0.3f us", case_name, what, $realtime / 1e6);
    end
  endtask

  // PFD and pump off whenever preset is high
  always @(preset or pfd_en or cp_en) begin
    #1;
    if (rst_n === 1'b1 && preset === 1'b1 && (pfd_en !== 1'b0 || cp_en !== 1'b0)) begin
      dr4_violations++;
      $display("check failed: %s: PFD or pump enabled with preset high at %0.3f us",
               case_name, $realtime / 1e6);
    end
  end

  // --------------------------------------------------------------------------
  // Register port
  // --------------------------------------------------------------------------

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge clk);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_address = address;
    #1;
    data = reg_read_data;
  endtask

  function automatic logic [7:0] ctrl_value(input int n, input bit manual_mode,
                                            input bit start_bit, input bit clear_bit);
    logic [1:0] code;
    code = (n == 14) ? 2'b00 : (n == 16) ? 2'b01 : 2'b10;
    return {3'b000, clear_bit, manual_mode, code, start_bit};
  endfunction

  task automatic set_n(input int n);
    write_register(CTRL, ctrl_value(n, 1'b0, 1'b0, 1'b0));
  endtask

  // --------------------------------------------------------------------------
  // Waits, bounded by reference cycles
  // --------------------------------------------------------------------------

  task automatic wait_lock_or_fail(input int max_cycles, output bit locked, output real at_us);
    locked = 1'b0;
    at_us  = -1.0;
    for (int cycle = 0; cycle < max_cycles; cycle++) begin
      @(posedge clk);
      if (lock === 1'b1) begin
        locked = 1'b1;
        at_us  = $realtime / 1e6;
        return;
      end
      if (cal_fail === 1'b1) begin
        at_us = $realtime / 1e6;
        return;
      end
    end
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic reset_logic();
    rst_n          = 1'b0;
    reg_address    = '0;
    reg_write_data = '0;
    reg_write      = 1'b0;
    run_cycles(4);
    @(negedge clk);
    rst_n = 1'b1;

    // the port is written only after the reset synchroniser has let go
    run_cycles(4);
  endtask

  // --------------------------------------------------------------------------
  // Expected values from the behavioural PLL
  // --------------------------------------------------------------------------

  // band curve as fitted, before the test's scale and ceiling
  function automatic real band_frequency(input int band_code, input real v);
    return pll.f0[band_code] + pll.df[band_code] *
           $tanh((v - pll.v0[band_code]) / pll.vs[band_code]);
  endfunction

  function automatic int divide_ratio();
    return 14 + 2 * int'(msel);
  endfunction

  // the logic's table, reference then high count of each band
  task automatic read_table(output int entries [16]);
    for (int b = 0; b < 8; b++) begin
      entries[2 * b]     = int'(dut.u_search.count_ref[b]);
      entries[2 * b + 1] = int'(dut.u_search.count_high[b]);
    end
  endtask

  // trim = round(K N / dC) with the exact counts of the chosen band
  function automatic real ideal_trim(input int target, input int n, input int band_code);
    real difference;
    difference = 2048.0 / (16.0 * pll.fref) *
                 (band_frequency(band_code, pll.vhigh) -
                  band_frequency(band_code, pll.vref));
    return target * n / difference;
  endfunction

  function automatic int logic_trim(input int target, input int n, input int band_code);
    int difference;
    int code;
    difference = int'(dut.u_search.count_high[band_code]) - int'(dut.u_search.count_ref[band_code]);
    if (difference <= 0) return -1;
    code = (2 * target * n + difference) / (2 * difference);
    return (code < 1) ? 1 : (code > 63) ? 63 : code;
  endfunction

  task automatic check_locked_state(input int n, input int target);
    real vctrl;
    check(lock === 1'b1, "lock asserted");
    check(cal_fail === 1'b0, "cal_fail low");
    check(preset === 1'b0 && pfd_en === 1'b1, "loop closed");
    check(divide_ratio() == n, $sformatf("divider at N = %0d (got %0d)", n, divide_ratio()));
    vctrl = pll.vctrl_v;
    check(vctrl >= USABLE_MARGIN && vctrl <= pll.vdd - USABLE_MARGIN,
          $sformatf("vctrl %0.3f V inside the usable range", vctrl));
    check(int'(trim) == logic_trim(target, n, int'(band)),
          $sformatf("trim %0d is round(K N / dC) of the table (%0d)", trim,
                    logic_trim(target, n, int'(band))));
    $display("state: %s N %0d band %0d trim %0d ideal %0.2f vctrl %0.4f V",
             case_name, n, band, trim, ideal_trim(target, n, int'(band)), vctrl);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  // cold start at N with trim constant K, then lock
  task automatic cold_start(input int n, input int target, output real lock_us);
    bit locked;
    reset_logic();
    if (n != 16) set_n(n);
    if (target != 329) begin
      write_register(TARGET_L, 8'(target % 256));
      write_register(TARGET_H, 8'(target / 256));
    end
    wait_lock_or_fail(60000, locked, lock_us);
    check(locked, $sformatf("cold start at N = %0d locks", n));
    if (locked) begin
      run_cycles(64);
      check_locked_state(n, target);
    end
  endtask

  task automatic case_cold(input int n);
    real lock_us;
    cold_start(n, 329, lock_us);
    $display("cold_lock_us_n%0d = %0.3f", n, lock_us);
  endtask

  // N write while locked, lock time from the write to lock asserted
  task automatic step_n(input int n, output real lock_time_us);
    bit  locked;
    real at_us;
    real written_us;
    set_n(n);
    written_us = $realtime / 1e6;
    run_cycles(6);
    check(lock === 1'b0 && preset === 1'b1, "loop opened by the N write");
    wait_lock_or_fail(60000, locked, at_us);
    check(locked, $sformatf("lock after the N write to %0d", n));
    lock_time_us = locked ? at_us - written_us : -1.0;
    if (locked) begin
      run_cycles(64);
      check_locked_state(n, 329);
    end
  endtask

  task automatic case_step();
    real lock_us;
    real lock_time_us;
    cold_start(16, 329, lock_us);
    step_n(18, lock_time_us);
    check(lock_time_us > 0.0 && lock_time_us <= 3.0,
          $sformatf("lock time %0.3f us within 3 us", lock_time_us));
    $display("lock_time_us = %0.4f", lock_time_us);
  endtask

  // codes and lock time for the model at a corner
  task automatic case_corner();
    real lock_us;
    real lock_time_us;
    real dummy;
    cold_start(16, 329, lock_us);
    $display("band_n16 = %0d", band);
    $display("trim_n16 = %0d", trim);
    step_n(18, lock_time_us);
    $display("band_n18 = %0d", band);
    $display("trim_n18 = %0d", trim);
    $display("lock_time_us = %0.4f", lock_time_us);
    step_n(14, dummy);
    $display("band_n14 = %0d", band);
    $display("trim_n14 = %0d", trim);
  endtask

  // no band reaches the target: cal_fail, loop open at vref
  task automatic case_no_band();
    bit   locked;
    real  at_us;
    logic [7:0] status;
    pll.freq_scale = 0.5;
    reset_logic();
    wait_lock_or_fail(60000, locked, at_us);
    check(!locked && cal_fail === 1'b1, "search without a band sets cal_fail");
    run_cycles(200);
    check(cal_busy === 1'b0, "cal_busy low after the failed search");
    check(preset === 1'b1 && vsel === 1'b0 && pfd_en === 1'b0 && cp_en === 1'b0,
          "loop left open at vref");
    check(pll.vctrl_v > pll.vref - 0.002 && pll.vctrl_v < pll.vref + 0.002,
          $sformatf("vctrl %0.4f V held at vref", pll.vctrl_v));
    read_register(STATUS, status);
    check(status[2] === 1'b1, "STATUS shows cal_fail");

    // recovery after clear_fail and start
    write_register(CTRL, ctrl_value(16, 1'b0, 1'b0, 1'b1));
    run_cycles(4);
    check(cal_fail === 1'b0, "clear_fail clears cal_fail");
    pll.freq_scale = 1.0;
    write_register(CTRL, ctrl_value(16, 1'b0, 1'b1, 1'b0));
    wait_lock_or_fail(60000, locked, at_us);
    check(locked, "a new start after clear_fail locks");
  endtask

  // target placed between bands by scaling every band's frequency
  task automatic case_placed(input int n, input real offset_v, input string how);
    bit  locked;
    real lock_us;
    real target_hz;
    real f_low;
    real f_high;
    real scale;
    int  pair;
    #1;   // the PLL reads its parameter file at time 0
    target_hz = n * pll.fref;
    pair = -1;
    // neighbouring bands around the target, band 0 being the fastest
    for (int b = 0; b < 7; b++)
      if ((band_frequency(b, pll.vref) - target_hz) *
          (band_frequency(b + 1, pll.vref) - target_hz) <= 0.0)
        pair = b;
    check(pair >= 0, "the target lies between two bands");
    if (pair < 0) pair = 3;
    if (how == "midway") begin
      f_low  = band_frequency(pair, pll.vref);
      f_high = band_frequency(pair + 1, pll.vref);
      scale  = target_hz / (0.5 * (f_low + f_high));
    end else begin
      scale = target_hz / band_frequency(pair, pll.vref + offset_v);
    end
    pll.freq_scale = scale;
    $display("state: %s band %0d scaled by %0.4f", case_name, pair, scale);
    cold_start(n, 329, lock_us);
  endtask

  // Oscillator held 0.2% short of the target. A slip is taken where the
  // divider edge, drifting against the reference, wraps past half a period
  // from the rising edge, which is the instant at which the count is sampled.
  task automatic case_short();
    bit  locked;
    real at_us;
    real error_ps;
    real previous_ps;
    real slip_us;
    real drop_us;
    #1;   // the PLL reads its parameter file at time 0
    pll.freq_ceiling_hz = 0.998 * 18 * pll.fref;
    reset_logic();
    set_n(18);
    wait_lock_or_fail(60000, locked, at_us);
    check(locked, "a loop that slips every 2 us still passes 4 exact windows");
    if (!locked) return;

    // first slip after lock
    slip_us     = -1.0;
    drop_us     = -1.0;
    previous_ps = pll.last_error_ps;
    for (int cycle = 0; cycle < 4000 && drop_us < 0.0; cycle++) begin
      @(posedge clk);
      error_ps = pll.last_error_ps;
      if (slip_us < 0.0 && (error_ps - previous_ps > 0.5 * CYCLE_PS ||
                            previous_ps - error_ps > 0.5 * CYCLE_PS))
        slip_us = $realtime / 1e6;
      previous_ps = error_ps;
      if (lock !== 1'b1) drop_us = $realtime / 1e6;
    end
    check(slip_us > 0.0, "the divider slips after lock");
    check(drop_us > 0.0 && slip_us > 0.0 && drop_us <= slip_us + (2 * 32 + 4) * CYCLE_PS / 1e6,
          $sformatf("lock drops within two windows of the first slip (slip %0.3f us, drop %0.3f us)",
                    slip_us, drop_us));
    run_cycles(4);
    check(cal_busy === 1'b1 && preset === 1'b1, "the search runs again after the drop");

    // three tries end in cal_fail, each try a recount and a false lock
    for (int cycle = 0; cycle < 3 * 40000 && cal_fail !== 1'b1; cycle++)
      @(posedge clk);
    check(cal_fail === 1'b1, "cal_fail after three tries");
    $display("state: %s slip %0.3f us, lock dropped %0.3f us, cal_fail at %0.3f us",
             case_name, slip_us, drop_us, $realtime / 1e6);
  endtask

  // Random start phase at N = 18, one a seed. K puts the ideal code near 40
  // at the parameter file's gain, so the rounding of the 2048-cycle counts
  // shows in the code.
  task automatic case_phases();
    real lock_us;
    real ideal;
    int  target;
    pll.start_phase = real'($urandom(seed) % 1000) / 1000.0;
    if (!$value$plusargs("target=%d", target)) target = 101;
    cold_start(18, target, lock_us);
    ideal = ideal_trim(target, 18, int'(band));
    check(lock === 1'b1 && int'(trim) >= ideal - 1.0 && int'(trim) <= ideal + 1.0,
          $sformatf("trim %0d within one code of %0.2f", trim, ideal));
    $display("state: %s start phase %0.3f", case_name, pll.start_phase);
  endtask

  // Ring 8% slower after calibration. The old table is stale, so either the
  // loop loses lock or the confirm after an N write fails by more than the
  // 1/16 that a rescale takes, and either way the table is counted again.
  // table and lock events while a drift case runs
  int table_recounts;
  int table_rescales;
  int lock_losses;

  task automatic watch_table();
    table_recounts = 0;
    table_rescales = 0;
    lock_losses    = 0;
    forever begin
      @(posedge clk);
      if (dut.u_search.table_valid === 1'b0)
        table_recounts++;
      if (dut.u_search.state == dut.u_search.SCALE_RATIO && dut.u_search.ratio_done === 1'b1)
        table_rescales++;
      if (dut.unlock_event === 1'b1)
        lock_losses++;
    end
  endtask

  task automatic case_drift();
    real lock_us;
    real lock_time_us;
    bit  locked;
    real at_us;
    int  recounts;
    int  rescales;
    int  unlocks;
    cold_start(16, 329, lock_us);
    fork
      begin
        pll.freq_scale = 0.92;
        run_cycles(2000);
        if (lock !== 1'b1) wait_lock_or_fail(200000, locked, at_us);
        step_n(18, lock_time_us);
      end
      watch_table();
    join_any
    disable fork;
    recounts = table_recounts;
    rescales = table_rescales;
    unlocks  = lock_losses;
    check(recounts > 0, "the table is counted again after the drift");
    check(rescales == 0, "an 8% drift is not rescaled");
    check(cal_fail === 1'b0, "no cal_fail after the drift");
    $display("lock_time_us = %0.4f", lock_time_us);
    $display("rescales = %0d", rescales);
    $display("unlocks = %0d", unlocks);
  endtask

  // Ring a few percent off its table after calibration, as a supply that
  // settles some mV away does with the loop open, ramped in over 10 us so
  // that the locked loop follows. The confirm after the N write fails once,
  // the table is scaled by the confirm's own count, and the loop locks
  // within the lock time with no new table. At 2% fast the confirm count
  // can round into its window, so that case may pass without a rescale.
  task automatic case_small_drift(input real scale, input bit must_rescale);
    real lock_us;
    real lock_time_us;
    int  recounts;
    int  rescales;
    int  drops;
    int  table_before [16];
    int  table_after  [16];
    int  off;
    cold_start(16, 329, lock_us);
    drops        = 0;
    lock_time_us = -1.0;
    fork
      begin
        for (int cycle = 1; cycle <= 3000; cycle++) begin
          if (cycle <= 2500 && cycle % 50 == 0)
            pll.freq_scale = 1.0 + (scale - 1.0) * cycle / 2500.0;
          @(posedge clk);
          if (lock !== 1'b1) drops++;
        end
        check(drops == 0, $sformatf("lock held through the drift (%0d cycles out)", drops));
        read_table(table_before);
        step_n(18, lock_time_us);
      end
      watch_table();
    join_any
    disable fork;
    recounts = table_recounts;
    rescales = table_rescales;
    if (must_rescale)
      check(rescales == 1, $sformatf("the table is scaled once (%0d)", rescales));
    else
      check(rescales <= 1, $sformatf("the table is scaled at most once (%0d)", rescales));
    check(recounts == 0, "no new table");

    // Every entry is its old count times the ratio, rounded, and follows the
    // ring. The ratio comes from one 128-cycle count, which is good to one
    // count in about 125, so 1.2% is allowed against the ring.
    read_table(table_after);
    off = 0;
    for (int k = 0; k < 16; k++) begin
      if (rescales == 1 && table_after[k] !=
          (table_before[k] * int'(dut.u_search.drift_ratio) + 2048) / 4096)
        off++;
      if (rescales == 0 && table_after[k] != table_before[k])
        off++;
      if (rescales == 1 && (table_after[k] - table_before[k] * scale >
                                0.012 * table_before[k] * scale + 1.0 ||
                            table_before[k] * scale - table_after[k] >
                                0.012 * table_before[k] * scale + 1.0))
        off++;
    end
    check(off == 0, $sformatf("%0d table entries off the ring's drift of %0.3f", off, scale));
    $display("state: %s band %0d reference %0d to %0d", case_name, band,
             table_before[2 * band], table_after[2 * band]);
    check(lock_time_us > 0.0 && lock_time_us <= 3.0,
          $sformatf("lock time %0.3f us within 3 us", lock_time_us));
    check(cal_fail === 1'b0, "no cal_fail after the drift");
    $display("lock_time_us = %0.4f", lock_time_us);
    $display("rescales = %0d", rescales);
    $display("recounts = %0d", recounts);
  endtask

  // Band 0 placed so that its predicted lock voltage at N = 18 lies 0.16 V
  // above vref, just inside the usable range, then the ring slowed 3%. The
  // rescaled table has no band, so the table is counted again, which finds
  // none either, and the search ends in cal_fail with the loop open.
  task automatic case_drift_no_band();
    real lock_us;
    real at_us;
    real f_ref;
    real f_high;
    real scale;
    bit  locked;
    int  recounts;
    int  rescales;
    #1;   // the PLL reads its parameter file at time 0
    f_ref  = band_frequency(0, pll.vref);
    f_high = band_frequency(0, pll.vhigh);
    scale  = 18.0 * pll.fref / (f_ref + 0.16 / (pll.vhigh - pll.vref) * (f_high - f_ref));
    pll.freq_scale = scale;
    $display("state: %s band 0 scaled by %0.4f", case_name, scale);
    cold_start(16, 329, lock_us);
    fork
      begin
        for (int cycle = 1; cycle <= 3000; cycle++) begin
          if (cycle <= 2500 && cycle % 50 == 0)
            pll.freq_scale = scale * (1.0 - 0.03 * cycle / 2500.0);
          @(posedge clk);
        end
        set_n(18);
        run_cycles(6);
        wait_lock_or_fail(3 * 40000, locked, at_us);
      end
      watch_table();
    join_any
    disable fork;
    recounts = table_recounts;
    rescales = table_rescales;
    check(!locked && cal_fail === 1'b1, "no band at N = 18 sets cal_fail");
    check(rescales == 1, $sformatf("the table is scaled once (%0d)", rescales));
    check(recounts > 0, "the table is counted again before cal_fail");
    run_cycles(200);
    check(preset === 1'b1 && pfd_en === 1'b0, "loop left open");
  endtask

  // trim constant above 255
  task automatic case_target();
    real lock_us;
    cold_start(16, 700, lock_us);
  endtask

  // bad writes, manual mode
  task automatic case_registers();
    real  lock_us;
    logic [7:0] value;
    logic [2:0] band_before;
    logic [5:0] trim_before;
    bit   locked;
    real  at_us;
    cold_start(16, 329, lock_us);
    band_before = band;
    trim_before = trim;

    write_register(3'd7, 8'h55);
    read_register(STATUS, value);
    check(value[3] === 1'b1, "write to an unused address flags write_error");
    read_register(3'd7, value);
    check(value === 8'h00, "unused address reads 0");
    write_register(BAND, 8'd9);
    write_register(TRIM, 8'd0);
    write_register(TRIM, 8'd64);
    write_register(CTRL, 8'b0000_0110);
    write_register(LOCKCFG, 8'h01);
    write_register(TARGET_H, 8'h04);
    run_cycles(200);
    check(lock === 1'b1 && band === band_before && trim === trim_before,
          "bad writes leave the locked loop alone");
    read_register(CTRL, value);
    check(value[2:1] === 2'b01, "msel 11 rejected");
    read_register(TARGET_H, value);
    check(value === 8'h01, "TARGET high bits unchanged");

    // manual mode with legal codes
    write_register(BAND, 8'(band_before));
    write_register(TRIM, 8'd20);
    write_register(CTRL, ctrl_value(16, 1'b1, 1'b0, 1'b0));
    run_cycles(4);
    check(preset === 1'b0 && band === band_before && trim === 6'd20, "manual codes applied");
    write_register(BAND, 8'd12);
    run_cycles(4);
    check(band === band_before, "out-of-range band in manual mode rejected");
    wait_lock_or_fail(4000, locked, at_us);
    check(locked, "manual mode locks");

    // back to calibration, error flag cleared
    write_register(CTRL, ctrl_value(16, 1'b0, 1'b0, 1'b1));
    read_register(STATUS, value);
    check(value[3] === 1'b0, "clear_fail clears write_error");
    run_cycles(4);
    wait_lock_or_fail(60000, locked, at_us);
    check(locked, "calibration resumes after manual mode");
  endtask

  // --------------------------------------------------------------------------
  // Run one case
  // --------------------------------------------------------------------------

  initial begin
    checks         = 0;
    failures       = 0;
    dr4_violations = 0;
    rst_n          = 1'b0;
    reg_address    = '0;
    reg_write_data = '0;
    reg_write      = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    case (case_name)
      "cold_n14":        case_cold(14);
      "cold_n16":        case_cold(16);
      "cold_n18":        case_cold(18);
      "step_16_18":      case_step();
      "corner":          case_corner();
      "no_band":         case_no_band();
      "midway_n14":      case_placed(14, 0.0, "midway");
      "midway_n18":      case_placed(18, 0.0, "midway");
      "offset_n14":      case_placed(14, 0.15, "offset");
      "offset_n18":      case_placed(18, 0.15, "offset");
      "short_target":    case_short();
      "start_phases":    case_phases();
      "drift":           case_drift();
      "drift_slow_2":    case_small_drift(0.98, 1'b1);
      "drift_slow_3":    case_small_drift(0.97, 1'b1);
      "drift_fast_2":    case_small_drift(1.02, 1'b0);
      "drift_fast_3":    case_small_drift(1.03, 1'b1);
      "drift_no_band":   case_drift_no_band();
      "target_above_255": case_target();
      "registers":       case_registers();
      default:           $fatal(1, "unknown case %s", case_name);
    endcase

    check(dr4_violations == 0, "PFD enable low whenever preset is high");
    $display("case %s: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
