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
  logic       bias_en, lf_en, preset, vsel, pfd_en, cp_en, ref_en, fb_en;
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
    .ref_en  (ref_en),
    .fb_en   (fb_en),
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
    .ref_en         (ref_en),
    .fb_en          (fb_en),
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
  localparam logic [2:0] MEASURED = 3'd7;

  // the logic's own settings, read at time 0
  int target_reset;
  int measure_cycles;
  int gain_point;
  int confirm_cycles;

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

  // PFD and pump off whenever preset is high, except while the pump is
  // forced with one PFD input blocked, and both inputs open otherwise
  always @(preset or pfd_en or cp_en or ref_en or fb_en) begin
    #1;
    if (rst_n === 1'b1 &&
        ((preset === 1'b1 && (pfd_en !== 1'b0 || cp_en !== 1'b0) &&
          !(pfd_en === 1'b1 && cp_en === 1'b1 && (ref_en ^ fb_en) === 1'b1)) ||
         ((pfd_en !== 1'b1 || preset !== 1'b1) && (ref_en !== 1'b1 || fb_en !== 1'b1)))) begin
      dr4_violations++;
      $display("check failed: %s: PFD controls (preset %b pfd %b cp %b ref %b fb %b) at %0.3f us",
               case_name, preset, pfd_en, cp_en, ref_en, fb_en, $realtime / 1e6);
    end
  end

  // --------------------------------------------------------------------------
  // Pump measurements
  // --------------------------------------------------------------------------

  // Each measurement is printed with its two directions against the confirm
  // count at vref, scaled to the measurement window.
  int confirm_count;
  int measure_up;
  int measure_dn;
  int measurements;
  int up_share;
  int dn_share;
  int pass_code [6];
  int pass_difference [6];
  bit trim_measured;      // the last trim came from a measurement, not K_m

  always @(posedge clk) begin
    if (dut.u_search.state == dut.u_search.GAIN_DIVIDE)
      trim_measured = 1'b1;
    if (dut.u_search.state == dut.u_search.TRIM)
      trim_measured = 1'b0;
    if (dut.u_search.state == dut.u_search.CONFIRM_COUNT &&
        int'(dut.u_search.cycles) == confirm_cycles - 1)
      confirm_count = int'(dut.u_search.counted);
    if (dut.u_search.state == dut.u_search.MEASURE_COUNT &&
        int'(dut.u_search.cycles) == measure_cycles - 1) begin
      if (dut.u_search.forcing_dn === 1'b0) begin
        measure_up = int'(dut.u_search.counted);
      end else begin
        measure_dn = int'(dut.u_search.counted);
        for (int k = 0; k < 6; k++)
          if (dut.u_search.trial_bit == 6'(32 >> k)) begin
            pass_code[k]       = int'(trim);
            pass_difference[k] = measure_up - measure_dn;
          end
        measurements++;
        up_share = measure_up - confirm_count * measure_cycles / confirm_cycles;
        dn_share = confirm_count * measure_cycles / confirm_cycles - measure_dn;
        $display("measure: %s band %0d N %0d code %0d C_up %0d C_dn %0d D %0d up %0d dn %0d",
                 case_name, band, divide_ratio(), trim, measure_up, measure_dn,
                 measure_up - measure_dn, up_share, dn_share);
      end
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

  // Exact D of the pump measurement at a code: the forced vctrl of each
  // direction in the behavioural PLL, and the counts without rounding.
  function automatic real forced_difference(input int code, input int n, input int band_code);
    real i_up, i_dn, r, v_up, v_dn, f_up, f_dn;
    i_up = 0.0;
    i_dn = 0.0;
    for (int k = 0; k < 6; k++)
      if (((code >> k) & 1) != 0) begin
        i_up += pll.up_leg[k];
        i_dn += pll.dn_leg[k];
      end
    r    = pll.g * (pll.r1 + pll.r_preset);
    v_up = pll.vref + pll.ota_offset + r * (i_up + pll.leak);
    v_dn = pll.vref + pll.ota_offset - r * (i_dn - pll.leak);
    if (v_up > pll.vdd) v_up = pll.vdd;
    if (v_dn < 0.0) v_dn = 0.0;
    f_up = pll.freq_scale * band_frequency(band_code, v_up);
    f_dn = pll.freq_scale * band_frequency(band_code, v_dn);
    return measure_cycles * (f_up - f_dn) / (n * pll.fref);
  endfunction

  // Code of the logic's bit-by-bit search with exact counts: each bit kept
  // where D stays at or below T, then rounded between D(c) and D(c + 1).
  // Returns 64 for a pump too weak at code 63.
  function automatic real ideal_trim(input int target, input int n, input int band_code);
    int  code;
    int  trial;
    real difference, below, above;
    code  = 0;
    below = 0.0;
    above = 0.0;
    for (int k = 0; k < 6; k++) begin
      trial      = code | (32 >> k);
      difference = forced_difference(trial, n, band_code);
      if (difference <= target) begin
        code  = trial;
        below = difference;
      end else begin
        above = difference;
      end
    end
    if (code == 0) return 1.0;
    if (code == 63) return (126.0 * target > 127.0 * below) ? 64.0 : 63.0;
    return (2.0 * target > below + above) ? code + 1 : code;
  endfunction

  // code at which the measurement meets T, interpolated between codes, or
  // 64 where code 63 falls short
  function automatic real aim_code(input int target, input int n, input int band_code);
    real below, above;
    below = 0.0;
    for (int code = 1; code < 64; code++) begin
      above = forced_difference(code, n, band_code);
      if (above >= target)
        return code - 1 + (target - below) / (above - below);
      below = above;
    end
    return 64.0;
  endfunction

  // Trim of the logic's own rule, from the counts that it measured: the
  // codes tried bit by bit and the rounding between D(c) and D(c + 1), or
  // round(K_m N / (8 dC)) with its measured K_m and its table on a re-search.
  // Returns -1 where the logic tried a code out of turn.
  function automatic int logic_trim(input int target, input int n, input int band_code);
    int difference;
    int code;
    int below;
    int above;
    if (trim_measured) begin
      code  = 0;
      below = 0;
      above = 0;
      for (int k = 0; k < 6; k++) begin
        if (pass_code[k] != (code | (32 >> k))) return -1;
        if (pass_difference[k] <= target) begin
          code  = pass_code[k];
          below = pass_difference[k];
        end else begin
          above = pass_difference[k];
        end
      end
      if (code == 0) return 1;
      if (code == 63) return (126 * target > 127 * below) ? -1 : 63;
      return (2 * target > below + above) ? code + 1 : code;
    end
    difference = int'(dut.u_search.count_high[band_code]) - int'(dut.u_search.count_ref[band_code]);
    if (difference <= 0) return -1;
    difference = difference << gain_point;
    code = (2 * int'(dut.u_search.gain) * n + difference) / (2 * difference);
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
          $sformatf("trim %0d is the logic's rule (%0d)", trim,
                    logic_trim(target, n, int'(band))));
    $display("state: %s N %0d band %0d trim %0d rule %0.2f aim %0.2f vctrl %0.4f V",
             case_name, n, band, trim, ideal_trim(target, n, int'(band)),
             aim_code(target, n, int'(band)), vctrl);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  // cold start at N with trim constant K, then lock
  task automatic cold_start(input int n, input int target, output real lock_us);
    bit locked;
    reset_logic();
    if (n != 16) set_n(n);
    if (target != target_reset) begin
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
    cold_start(n, target_reset, lock_us);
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
      check_locked_state(n, target_reset);
    end
  endtask

  task automatic case_step();
    real lock_us;
    real lock_time_us;
    cold_start(16, target_reset, lock_us);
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
    cold_start(16, target_reset, lock_us);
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

  // Target placed between bands by scaling every band's frequency. T is the
  // count difference of code 26 in the lower band, so the pump aim follows
  // the made-up gain, which at 1.5 GHz/V cannot reach the reset T at all.
  task automatic case_placed(input int n, input real offset_v, input string how);
    bit  locked;
    real lock_us;
    int  target;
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
    target = int'(forced_difference(26, n, pair));
    $display("state: %s band %0d scaled by %0.4f, T %0d", case_name, pair, scale, target);
    cold_start(n, target, lock_us);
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
    // The ceiling holds only with the loop closed. Under preset the forced
    // pump lifts vctrl far above the lock point, where a ceiling this close
    // would flatten the up count and fail the pump measurement first.
    fork
      forever begin
        pll.freq_ceiling_hz = (preset === 1'b0) ? 0.998 * 18 * pll.fref : 0.0;
        @(preset);
      end
    join_none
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
    #1;   // the PLL reads its parameter file at time 0
    if (!$value$plusargs("target=%d", target))
      target = int'(forced_difference(40, 18, nearest_band(18)));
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
    cold_start(16, target_reset, lock_us);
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
    cold_start(16, target_reset, lock_us);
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
    cold_start(16, target_reset, lock_us);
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

  // band whose vref frequency lies nearest the target, for aims set ahead
  function automatic int nearest_band(input int n);
    int  best;
    real error;
    best = 0;
    for (int b = 1; b < 8; b++) begin
      error = band_frequency(b, pll.vref) - n * pll.fref;
      if (error * error < (band_frequency(best, pll.vref) - n * pll.fref) *
                          (band_frequency(best, pll.vref) - n * pll.fref))
        best = b;
    end
    return best;
  endfunction

  // Exact share of each direction in counts over one window, against vref
  // plus the OTA offset and leak that the confirm count also sees.
  task automatic check_shares(input int n, input int band_code, input int code);
    real i_up, i_dn, r, base, up_exact, dn_exact;
    i_up = 0.0;
    i_dn = 0.0;
    for (int k = 0; k < 6; k++)
      if (((code >> k) & 1) != 0) begin
        i_up += pll.up_leg[k];
        i_dn += pll.dn_leg[k];
      end
    r        = pll.g * (pll.r1 + pll.r_preset);
    base     = pll.vref + pll.ota_offset + r * pll.leak;
    up_exact = measure_cycles * pll.freq_scale * (band_frequency(band_code, base + r * i_up) -
               band_frequency(band_code, base)) / (n * pll.fref);
    dn_exact = measure_cycles * pll.freq_scale * (band_frequency(band_code, base) -
               band_frequency(band_code, base - r * i_dn)) / (n * pll.fref);
    check(up_share > up_exact - 6.0 && up_share < up_exact + 6.0,
          $sformatf("up share %0d counts against %0.1f", up_share, up_exact));
    check(dn_share > dn_exact - 6.0 && dn_share < dn_exact + 6.0,
          $sformatf("dn share %0d counts against %0.1f", dn_share, dn_exact));
    $display("up_share = %0d", up_share);
    $display("dn_share = %0d", dn_share);
  endtask

  // Pump scaled against nominal, or up and dn unequal. The trim must be the
  // rule's code within one, land within 10% (one code below 10) of the code
  // at which the measurement meets T, and report both directions.
  task automatic case_pump(input int target);
    real lock_us;
    real ideal;
    real aim;
    real allowed;
    cold_start(16, target, lock_us);
    if (lock !== 1'b1) return;
    ideal   = ideal_trim(target, 16, int'(band));
    aim     = aim_code(target, 16, int'(band));
    allowed = aim > 10.0 ? 0.1 * aim : 1.0;
    check(int'(trim) >= ideal - 1.0 && int'(trim) <= ideal + 1.0,
          $sformatf("trim %0d within one code of the rule's %0.2f", trim, ideal));
    check(int'(trim) >= aim - allowed && int'(trim) <= aim + allowed,
          $sformatf("trim %0d within %0.1f of the aim's %0.2f", trim, allowed, aim));
    check_shares(16, int'(band), int'(trim));
    $display("trim_code = %0d", trim);
    $display("aim_code = %0.2f", aim);
  endtask

  // A pump that reaches the aim only near code 50: T is set to the count
  // difference of code 50 in the band nearest the target.
  task automatic case_pump_low();
    int target;
    #1;   // the PLL reads its parameter file at time 0
    target = int'(forced_difference(50, 16, nearest_band(16)));
    $display("state: %s T %0d", case_name, target);
    case_pump(target);
  endtask

  // Pump too weak at code 63: cal_fail with its cause, loop open at vref
  task automatic case_pump_weak();
    bit         locked;
    real        at_us;
    logic [7:0] status;
    reset_logic();
    wait_lock_or_fail(60000, locked, at_us);
    check(!locked && cal_fail === 1'b1, "a weak pump sets cal_fail");
    check(measurements == 6,
          $sformatf("measured %0d times before the failure", measurements));
    check(trim === 6'd63, "the last measurement at code 63");
    run_cycles(200);
    check(preset === 1'b1 && vsel === 1'b0 && pfd_en === 1'b0 && cp_en === 1'b0 &&
          ref_en === 1'b1 && fb_en === 1'b1, "loop left open at vref");
    check(pll.vctrl_v > pll.vref + pll.ota_offset - 0.002 &&
          pll.vctrl_v < pll.vref + pll.ota_offset + 0.002 + pll.g * pll.r1 * pll.leak,
          $sformatf("vctrl %0.4f V held at vref", pll.vctrl_v));
    read_register(STATUS, status);
    check(status[2] === 1'b1 && status[4] === 1'b1, "STATUS shows cal_fail from the pump");
    write_register(CTRL, ctrl_value(16, 1'b0, 1'b0, 1'b1));
    run_cycles(4);
    read_register(STATUS, status);
    check(status[2] === 1'b0 && status[4] === 1'b0, "clear_fail clears both");
  endtask

  // TARGET of 300 on a pump 2.3 times nominal. No code reaches it, because
  // the forced swing covers the whole curve near 190 counts, while a lost
  // high byte (T = 44) would lock near code 3.
  task automatic case_target();
    bit         locked;
    real        at_us;
    logic [7:0] value;
    reset_logic();
    write_register(TARGET_L, 8'(300 % 256));
    write_register(TARGET_H, 8'(300 / 256));
    wait_lock_or_fail(60000, locked, at_us);
    check(!locked && cal_fail === 1'b1 && dut.pump_fail === 1'b1,
          "T of 300 is out of reach and sets cal_fail from the pump");
    check(measurements == 6 && trim === 6'd63,
          $sformatf("every code kept up to 63 (%0d measurements, code %0d)", measurements, trim));
    read_register(TARGET_H, value);
    check(value === 8'h01, "TARGET high byte holds 1");
    read_register(TARGET_L, value);
    check(value === 8'd44, "TARGET low byte holds 44");
  endtask

  // bad writes, manual mode
  task automatic case_registers();
    real  lock_us;
    logic [7:0] value;
    logic [2:0] band_before;
    logic [5:0] trim_before;
    bit   locked;
    real  at_us;
    cold_start(16, target_reset, lock_us);
    band_before = band;
    trim_before = trim;

    write_register(MEASURED, 8'h55);
    read_register(STATUS, value);
    check(value[3] === 1'b1, "write to the read-only MEASURED flags write_error");
    read_register(MEASURED, value);
    check(value !== 8'h00 && value === ((dut.u_search.measured > 14'd255) ? 8'hff :
                                        dut.u_search.measured[7:0]),
          $sformatf("MEASURED reads D (%0d)", value));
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
    check(value === 8'(target_reset / 256), "TARGET high bits unchanged");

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
    measurements   = 0;
    target_reset   = int'(dut.u_registers.TARGET_RESET);
    measure_cycles = dut.u_search.MEASURE_CYCLES;
    gain_point     = dut.u_search.GAIN_POINT;
    confirm_cycles = dut.u_search.CONFIRM_CYCLES;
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
      "pump_scaled":     case_pump(target_reset);
      "pump_low":        case_pump_low();
      "pump_weak":       case_pump_weak();
      "registers":       case_registers();
      default:           $fatal(1, "unknown case %s", case_name);
    endcase

    check(dr4_violations == 0, "PFD enable low whenever preset is high");
    $display("case %s: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
