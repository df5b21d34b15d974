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
  int gain_point;
  int measure_code;
  int direction_cycles;    // forced cycles a direction, over all bursts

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

  // PFD and pump off whenever preset is high, and a PFD input blocked only
  // with the loop closed, one at a time
  always @(preset or pfd_en or cp_en or ref_en or fb_en) begin
    #1;
    if (rst_n === 1'b1 &&
        ((preset === 1'b1 && (pfd_en !== 1'b0 || cp_en !== 1'b0)) ||
         ((pfd_en !== 1'b1 || cp_en !== 1'b1 || preset !== 1'b0) &&
          (ref_en !== 1'b1 || fb_en !== 1'b1)) ||
         (ref_en !== 1'b1 && fb_en !== 1'b1))) begin
      dr4_violations++;
      $display("check failed: %s: PFD controls (preset %b pfd %b cp %b ref %b fb %b) at %0.3f us",
               case_name, preset, pfd_en, cp_en, ref_en, fb_en, $realtime / 1e6);
    end
  end

  // --------------------------------------------------------------------------
  // Pump measurements
  // --------------------------------------------------------------------------

  // Each measurement is printed with its two directions against the count
  // of the locked loop, one divider cycle a reference cycle. The monitor
  // also checks the logic's arithmetic: the code from D and K_m from the
  // code and the band's table.
  int measurements;
  int measured_difference;
  int up_share [3];        // of each N, 14, 16 and 18
  int dn_share [3];
  int difference_of [3];
  int arithmetic_errors;
  int measured_code;

  function automatic int rounded(input longint numerator, input longint denominator);
    return int'((2 * numerator + denominator) / (2 * denominator));
  endfunction

  function automatic int target_now();
    return int'(dut.u_registers.target);
  endfunction

  always @(posedge clk) begin
    if (dut.u_search.state == dut.u_search.MEASURE_CHECK) begin
      measurements++;
      measured_difference = int'(dut.u_search.sum_up) - int'(dut.u_search.sum_dn);
      up_share[dut.u_search.msel_now]      = int'(dut.u_search.sum_up) - direction_cycles;
      dn_share[dut.u_search.msel_now]      = direction_cycles - int'(dut.u_search.sum_dn);
      difference_of[dut.u_search.msel_now] = measured_difference;
      $display("measure: %s band %0d N %0d code %0d up %0d dn %0d D %0d", case_name, band,
               divide_ratio(), measure_code, int'(dut.u_search.sum_up),
               int'(dut.u_search.sum_dn), measured_difference);
    end
    if (dut.u_search.state == dut.u_search.MEASURE_DIVIDE && dut.u_search.divide_done === 1'b1 &&
        measured_difference > 0) begin
      measured_code = rounded(2 * measure_code * target_now(), measured_difference);
      if (measured_code < 96 && int'(dut.u_search.quotient) != measured_code) begin
        arithmetic_errors++;
        $display("check failed: %s: code %0d from D %0d, the rule gives %0d",
                 case_name, dut.u_search.quotient, measured_difference, measured_code);
      end
    end
    if (dut.u_search.state == dut.u_search.GAIN_DIVIDE && dut.u_search.divide_done === 1'b1 &&
        int'(dut.u_search.quotient) != rounded(longint'(dut.u_search.chosen_trim) * 8 *
            (int'(dut.u_search.count_high[dut.u_search.chosen_band]) -
             int'(dut.u_search.count_ref[dut.u_search.chosen_band])), divide_ratio())) begin
      arithmetic_errors++;
      $display("check failed: %s: K_m %0d off round(8 c dC / N)", case_name,
               dut.u_search.quotient);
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

  // Lock voltage of a band at N, with the test's scale
  function automatic real lock_voltage(input int band_code, input int n);
    real ratio;
    ratio = (n * pll.fref / pll.freq_scale - pll.f0[band_code]) / pll.df[band_code];
    if (ratio >= 1.0) ratio = 0.999999;
    if (ratio <= -1.0) ratio = -0.999999;
    return pll.v0[band_code] + pll.vs[band_code] * 0.5 * $ln((1.0 + ratio) / (1.0 - ratio));
  endfunction

  // up and dn currents of the behavioural pump's legs at a code
  function automatic void pump_currents(input int code, output real i_up, output real i_dn);
    i_up = 0.0;
    i_dn = 0.0;
    for (int k = 0; k < 6; k++)
      if (((code >> k) & 1) != 0) begin
        i_up += pll.up_leg[k];
        i_dn += pll.dn_leg[k];
      end
  endfunction

  // D over 512 cycles a direction that the pump at a code gives from lock,
  // from the slope of the band at its lock voltage: the T scale
  function automatic real local_difference(input int code, input int n, input int band_code);
    real i_up, i_dn, x, slope;
    pump_currents(code, i_up, i_dn);
    x     = (lock_voltage(band_code, n) - pll.v0[band_code]) / pll.vs[band_code];
    slope = pll.freq_scale * pll.df[band_code] / pll.vs[band_code] *
            (1.0 - $tanh(x) * $tanh(x));
    return 512.0 * slope * pll.g * pll.r1 * (i_up + i_dn) / (n * pll.fref);
  endfunction

  // D of the measurement at a code as the logic counts it, without rounding:
  // from the lock voltage, each window of a burst steps vctrl by g R1 i and
  // ramps C1 by g kappa i t, the bursts relock to the same state, and each
  // count leads the PFD's controls by COUNT_LAG cycles.
  localparam real COUNT_LAG = 3.5;
  localparam int  STEPS     = 32;

  function automatic void burst_shares(input int code, input int n, input int band_code,
                                       output real up_excess, output real dn_deficit);
    real i_up, i_dn, v_lock, ramp, current, v_start, t_first, t_step, f, excess;
    int  wait_cycles, force_cycles, bursts;
    wait_cycles  = dut.u_search.FORCE_WAIT;
    force_cycles = dut.u_search.FORCE_CYCLES;
    bursts       = dut.u_search.BURSTS;
    pump_currents(code, i_up, i_dn);
    v_lock     = lock_voltage(band_code, n);
    ramp       = 0.0;
    up_excess  = 0.0;
    dn_deficit = 0.0;
    for (int window = 0; window < 4; window++) begin
      current = (window == 1 || window == 2) ? -(i_dn - pll.leak) : i_up + pll.leak;
      v_start = v_lock + pll.g * (pll.r1 * current + ramp);
      t_first = (wait_cycles - COUNT_LAG) * pll.period;
      t_step  = force_cycles * pll.period / STEPS;
      f = 0.0;
      for (int k = 0; k < STEPS; k++)
        f += pll.freq_scale * band_frequency(band_code, v_start + pll.g * pll.kappa * current *
                                             (t_first + (k + 0.5) * t_step));
      excess = bursts * (f * t_step / n - force_cycles);
      if (window == 1 || window == 2)
        dn_deficit -= excess;
      else
        up_excess += excess;
      ramp += pll.kappa * current * (wait_cycles + force_cycles) * pll.period;
    end
  endfunction

  function automatic real burst_difference(input int code, input int n, input int band_code);
    real up_excess, dn_deficit;
    burst_shares(code, n, band_code, up_excess, dn_deficit);
    return up_excess + dn_deficit;
  endfunction

  // Code of the logic's rule with that D, held at 63 up to 95, and 96 for
  // a pump too weak
  function automatic real ideal_trim(input int target, input int n, input int band_code);
    real code;
    code = 2.0 * measure_code * target / burst_difference(measure_code, n, band_code);
    if (code >= 95.5) return 96.0;
    if (code >= 63.5) return 63.0;
    return code < 1.0 ? 1.0 : code;
  endfunction

  // Rounding of the counts: each of the 4 BURSTS windows ends and starts at
  // a divider phase that the dither spreads over a cycle, so D carries
  // 0.41 sqrt(4 BURSTS) counts of sigma. The code may move by three sigma
  // of that, by MODEL_ERROR of D, which the expectation leaves out (the
  // turns of the PFD, R3 C3 and the relock), and by one code of rounding.
  localparam real MODEL_ERROR = 0.08;
  function automatic real rounding_sigma();
    return 0.41 * $sqrt(4.0 * dut.u_search.BURSTS);
  endfunction

  function automatic real code_allowance(input real ideal, input int n, input int band_code);
    return 1.0 + ideal * (MODEL_ERROR +
                          3.0 * rounding_sigma() / burst_difference(measure_code, n, band_code));
  endfunction

  // code at which the local D meets T, interpolated between codes, or 64
  // where code 63 falls short
  function automatic real aim_code(input int target, input int n, input int band_code);
    real below, above;
    below = 0.0;
    for (int code = 1; code < 64; code++) begin
      above = local_difference(code, n, band_code);
      if (above >= target)
        return code - 1 + (target - below) / (above - below);
      below = above;
    end
    return 64.0;
  endfunction

  // Trim of the logic's own rule at the end of a search, round(K_m N / (8 dC))
  // with the logic's K_m of this N and its table. Returns -1 for a band that
  // cannot be used.
  function automatic int logic_trim(input int n, input int band_code);
    int difference;
    int code;
    difference = int'(dut.u_search.count_high[band_code]) - int'(dut.u_search.count_ref[band_code]);
    if (difference <= 0) return -1;
    difference = difference << gain_point;
    code = rounded(longint'(dut.u_search.gain[(n - 14) / 2]) * n, difference);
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
    check(int'(trim) == logic_trim(n, int'(band)),
          $sformatf("trim %0d is the logic's rule (%0d)", trim, logic_trim(n, int'(band))));
    check(arithmetic_errors == 0, "the logic's code and K_m follow its counts");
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
    wait_lock_or_fail(80000, locked, lock_us);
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
    wait_lock_or_fail(80000, locked, at_us);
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
    wait_lock_or_fail(80000, locked, at_us);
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
    wait_lock_or_fail(80000, locked, at_us);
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
    target = int'(local_difference(26, n, pair));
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
    // The ceiling holds only while the search tracks. In the measurement
    // the loop cannot lock under a ceiling this close, and the pump
    // measurement would fail first.
    fork
      forever begin
        pll.freq_ceiling_hz = (dut.tracking === 1'b1) ? 0.998 * 18 * pll.fref : 0.0;
        @(dut.tracking);
      end
    join_none
    reset_logic();
    set_n(18);
    wait_lock_or_fail(80000, locked, at_us);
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
    for (int cycle = 0; cycle < 3 * 80000 && cal_fail !== 1'b1; cycle++)
      @(posedge clk);
    check(cal_fail === 1'b1, "cal_fail after three tries");
    $display("state: %s slip %0.3f us, lock dropped %0.3f us, cal_fail at %0.3f us",
             case_name, slip_us, drop_us, $realtime / 1e6);
  endtask

  // Random start phase at N = 18, one a seed. T puts the ideal code near 40
  // at the parameter file's gain, so the rounding of the counts shows in the
  // code.
  task automatic case_phases();
    real lock_us;
    real ideal;
    real allowed;
    int  target;
    pll.start_phase = real'($urandom(seed) % 1000) / 1000.0;
    #1;   // the PLL reads its parameter file at time 0
    if (!$value$plusargs("target=%d", target))
      target = int'(local_difference(40, 18, nearest_band(18)));
    cold_start(18, target, lock_us);
    ideal   = ideal_trim(target, 18, int'(band));
    allowed = code_allowance(ideal, 18, int'(band));
    check(lock === 1'b1 && int'(trim) >= ideal - allowed && int'(trim) <= ideal + allowed,
          $sformatf("trim %0d within %0.1f of %0.2f", trim, allowed, ideal));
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
        wait_lock_or_fail(3 * 80000, locked, at_us);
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

  // D and the share of each direction in counts over all windows of the
  // measurement at N, against the measurement without rounding. A share
  // also moves with the state in which the relock leaves C1, which cancels
  // in D, so it is held only to 30%.
  task automatic check_shares(input int n, input int band_code);
    real up_exact, dn_exact;
    int  index;
    index = (n - 14) / 2;
    burst_shares(measure_code, n, band_code, up_exact, dn_exact);
    check(difference_of[index] > (1.0 - MODEL_ERROR) * (up_exact + dn_exact) - 3.0 * rounding_sigma() &&
          difference_of[index] < (1.0 + MODEL_ERROR) * (up_exact + dn_exact) + 3.0 * rounding_sigma(),
          $sformatf("D %0d counts against %0.1f", difference_of[index], up_exact + dn_exact));
    check(up_share[index] > 0.7 * up_exact - rounding_sigma() &&
          up_share[index] < 1.3 * up_exact + rounding_sigma(),
          $sformatf("up share %0d counts against %0.1f", up_share[index], up_exact));
    check(dn_share[index] > 0.7 * dn_exact - rounding_sigma() &&
          dn_share[index] < 1.3 * dn_exact + rounding_sigma(),
          $sformatf("dn share %0d counts against %0.1f", dn_share[index], dn_exact));
    $display("measured_d = %0d", difference_of[index]);
    $display("up_share = %0d", up_share[index]);
    $display("dn_share = %0d", dn_share[index]);
  endtask

  // Pump scaled against nominal, or up and dn unequal. The trim must be the
  // rule's code within the rounding of the counts, and D and both
  // directions must follow the measurement without rounding.
  task automatic case_pump(input int target);
    real lock_us;
    real ideal;
    real allowed;
    cold_start(16, target, lock_us);
    if (lock !== 1'b1) return;
    ideal   = ideal_trim(target, 16, int'(band));
    allowed = code_allowance(ideal, 16, int'(band));
    check(int'(trim) >= ideal - allowed && int'(trim) <= ideal + allowed,
          $sformatf("trim %0d within %0.1f of the rule's %0.2f", trim, allowed, ideal));
    check_shares(16, int'(band));
    $display("trim_code = %0d", trim);
    $display("aim_code = %0.2f", aim_code(target, 16, int'(band)));
  endtask

  // A pump that reaches the aim only near code 50: T is set to the count
  // difference of code 50 in the band nearest the target.
  task automatic case_pump_low();
    int target;
    #1;   // the PLL reads its parameter file at time 0
    target = int'(local_difference(50, 16, nearest_band(16)));
    $display("state: %s T %0d", case_name, target);
    case_pump(target);
  endtask

  // Pump too weak at code 63: cal_fail with its cause, loop open at vref
  task automatic case_pump_weak();
    bit         locked;
    real        at_us;
    logic [7:0] status;
    reset_logic();
    wait_lock_or_fail(80000, locked, at_us);
    check(!locked && cal_fail === 1'b1, "a weak pump sets cal_fail");
    check(measurements == 1,
          $sformatf("measured %0d times before the failure", measurements));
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

  // A pump that needs a code of 64 to 95 is held at 63 and locks, with the
  // bandwidth that code gives.
  task automatic case_pump_held();
    real lock_us;
    real raw;
    cold_start(16, target_reset, lock_us);
    if (lock !== 1'b1) return;
    raw = 2.0 * measure_code * target_reset / difference_of[1];
    check(raw >= 63.5 && raw < 95.5, $sformatf("the measured code %0.1f lies from 64 to 95", raw));
    check(trim === 6'd63 && cal_fail === 1'b0, $sformatf("trim %0d held at 63", trim));
    $display("raw_code = %0.2f", raw);
  endtask

  // TARGET of 300 on a pump 2.3 times nominal locks near code 13 at N = 16,
  // while a lost high byte (T = 44) would lock near code 2.
  task automatic case_target();
    bit         locked;
    real        at_us;
    real        ideal;
    real        lost;
    logic [7:0] value;
    reset_logic();
    write_register(TARGET_L, 8'(300 % 256));
    write_register(TARGET_H, 8'(300 / 256));
    wait_lock_or_fail(80000, locked, at_us);
    check(locked, "T of 300 locks");
    ideal = ideal_trim(300, 16, int'(band));
    lost  = ideal_trim(44, 16, int'(band));
    check(int'(trim) >= ideal - code_allowance(ideal, 16, int'(band)) &&
          int'(trim) <= ideal + code_allowance(ideal, 16, int'(band)) &&
          int'(trim) > lost + 3.0,
          $sformatf("trim %0d follows T = 300 (%0.2f), not 44 (%0.2f)", trim, ideal, lost));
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
    wait_lock_or_fail(80000, locked, at_us);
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
    measure_code   = dut.u_search.MEASURE_CODE;
    direction_cycles = 2 * dut.u_search.BURSTS * dut.u_search.FORCE_CYCLES;
    arithmetic_errors = 0;
    gain_point     = dut.u_search.GAIN_POINT;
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
      "pump_held":       case_pump_held();
      "registers":       case_registers();
      default:           $fatal(1, "unknown case %s", case_name);
    endcase

    check(dr4_violations == 0, "PFD enable low whenever preset is high");
    $display("case %s: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
