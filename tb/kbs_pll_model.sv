// ============================================================================
// kbs_pll_model.sv  Behavioural PLL for the logic testbench
// ============================================================================

`timescale 1ps/1fs

module kbs_pll_model #(parameter string PARAMS = "") (
  output logic       ref_clk,   // 250 MHz, rises at (k + 1/2) T
  output logic       div_clk,   // rises at each divider edge, falls half a divider period later
  input  logic       bias_en, lf_en, preset, vsel, pfd_en, cp_en,
  input  logic       ref_en, fb_en,  // PFD inputs, a low one blocks its edges
  input  logic [2:0] band,
  input  logic [5:0] trim,
  input  logic [1:0] msel
);

  // --------------------------------------------------------------------------
  // Test knobs
  // --------------------------------------------------------------------------

  // A testbench may write these at any time. start_phase, the share of a
  // divider period at which the first divider edge comes, is read once at
  // time 0 and must be written at time 0 before any delay.
  real freq_scale      = 1.0;
  real freq_ceiling_hz = 0.0;
  real start_phase     = 0.0;

  // --------------------------------------------------------------------------
  // Observables
  // --------------------------------------------------------------------------

  // Read by hierarchical reference. slips is ref_edges - divider_edges at
  // the last divider edge less its value at the first one, so it grows by
  // one each time the divider loses a cycle.
  /* verilator lint_off UNUSEDSIGNAL */
  real vctrl_v         = 0.0;
  real frequency_hz    = 0.0;
  int  divider_edges   = 0;
  int  ref_edges       = 0;
  real last_error_ps   = 0.0;
  int  slips           = 0;
  int  illegal_msel    = 0;
  /* verilator lint_on UNUSEDSIGNAL */

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------

  localparam int  SETTINGS   = 13;
  localparam int  REQUIRED   = SETTINGS + 8 * 4;
  localparam int  OPTIONAL   = 15;
  localparam int  ENTRIES    = REQUIRED + OPTIONAL;
  localparam real NEVER      = 1.0e30;
  localparam real TOL_V      = 1.0e-12;
  localparam real MIN_STEP_S = 1.0e-15;

  real entry      [0:ENTRIES-1];
  bit  entry_seen [0:ENTRIES-1];

  function automatic string entry_name(int index);
    case (index)
      0:  return "fref_hz";
      1:  return "vdd";
      2:  return "vref";
      3:  return "vhigh";
      4:  return "i_unit_a";
      5:  return "r1";
      6:  return "c1";
      7:  return "r3";
      8:  return "c3";
      9:  return "a0";
      10: return "rout";
      11: return "t_reset_s";
      12: return "dn_ratio";
      REQUIRED + 12: return "leak_a";
      REQUIRED + 13: return "ota_offset_v";
      REQUIRED + 14: return "r_preset";
      default: begin
        if (index >= REQUIRED)
          return $sformatf("%s_leg%0d", index < REQUIRED + 6 ? "up" : "dn",
                           (index - REQUIRED) % 6);
        case ((index - SETTINGS) % 4)
          0:       return $sformatf("band%0d_f0", (index - SETTINGS) / 4);
          1:       return $sformatf("band%0d_df", (index - SETTINGS) / 4);
          2:       return $sformatf("band%0d_v0", (index - SETTINGS) / 4);
          default: return $sformatf("band%0d_vs", (index - SETTINGS) / 4);
        endcase
      end
    endcase
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // plain decimal or exponent form, so nan, inf and unit suffixes never pass
  function automatic bit is_number(string text);
    int  k;
    int  digits;
    k = 0;
    digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      digits = 0;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
      if (digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  function automatic bit is_finite(real x);
    return x == x && x - x == 0.0;
  endfunction

  // space, tab, line feed, carriage return (Icarus reads "\r" as r)
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  task automatic read_parameters(string path);
    int    fd;
    int    line_number;
    int    tokens;
    int    k;
    int    first;
    int    index;
    string line;
    string word [0:2];
    string number;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kbs_pll_model: cannot open parameter file '%s'", path);
    for (k = 0; k < ENTRIES; k++) entry_seen[k] = 0;

    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0) continue;
      line_number++;

      // split into words, up to a comment
      tokens = 0;
      k = 0;
      while (k < line.len() && line[k] != "#") begin
        if (is_space(line[k])) begin
          k++;
        end else begin
          first = k;
          while (k < line.len() && line[k] != "#" && !is_space(line[k])) k++;
          if (tokens < 3) word[tokens] = line.substr(first, k - 1);
          tokens++;
        end
      end
      if (tokens == 0) continue;
      if (tokens != 2)
        $fatal(1, "kbs_pll_model: %s line %0d is not 'name value': %s", path, line_number, line);

      index = -1;
      for (k = 0; k < ENTRIES; k++)
        if (entry_name(k) == word[0]) index = k;
      if (index < 0)
        $fatal(1, "kbs_pll_model: %s line %0d has unknown name '%s'", path, line_number, word[0]);
      if (entry_seen[index])
        $fatal(1, "kbs_pll_model: %s line %0d repeats '%s'", path, line_number, word[0]);
      number = word[1];
      if (!is_number(number) || $sscanf(number, "%f", value) != 1)
        $fatal(1, "kbs_pll_model: %s line %0d, '%s' is not a number", path, line_number, word[1]);
      if (!is_finite(value))
        $fatal(1, "kbs_pll_model: %s line %0d, %s is not finite", path, line_number, word[0]);
      entry[index] = value;
      entry_seen[index] = 1;
    end
    $fclose(fd);

    for (k = 0; k < REQUIRED; k++)
      if (!entry_seen[k]) $fatal(1, "kbs_pll_model: %s has no '%s'", path, entry_name(k));
  endtask

  // --------------------------------------------------------------------------
  // Settings and filter coefficients
  // --------------------------------------------------------------------------

  real fref, period, vdd, vref, vhigh, i_unit;
  real r1, c1, r3, c3, a0, rout, t_reset, dn_ratio;
  real f0 [0:7];
  real df [0:7];
  real v0 [0:7];
  real vs [0:7];
  real eps, kappa, g, b;
  real up_leg [0:5];
  real dn_leg [0:5];
  real leak, ota_offset, r_preset;

  task automatic apply_parameters();
    fref     = entry[0];
    vdd      = entry[1];
    vref     = entry[2];
    vhigh    = entry[3];
    i_unit   = entry[4];
    r1       = entry[5];
    c1       = entry[6];
    r3       = entry[7];
    c3       = entry[8];
    a0       = entry[9];
    rout     = entry[10];
    t_reset  = entry[11];
    dn_ratio = entry[12];
    for (int k = 0; k < 8; k++) begin
      f0[k] = entry[SETTINGS + 4 * k];
      df[k] = entry[SETTINGS + 4 * k + 1];
      v0[k] = entry[SETTINGS + 4 * k + 2];
      vs[k] = entry[SETTINGS + 4 * k + 3];
      if (!(df[k] > 0.0 && vs[k] > 0.0 && f0[k] - df[k] > 0.0))
        $fatal(1, "kbs_pll_model: band %0d needs df > 0, vs > 0 and f0 > df", k);
    end

    // optional pump legs, leak and offsets
    for (int k = 0; k < 6; k++) begin
      up_leg[k] = entry_seen[REQUIRED + k] ? entry[REQUIRED + k] : i_unit * real'(1 << k);
      dn_leg[k] = entry_seen[REQUIRED + 6 + k] ? entry[REQUIRED + 6 + k]
                                               : i_unit * real'(1 << k) * dn_ratio;
      if (!(up_leg[k] >= 0.0 && dn_leg[k] >= 0.0))
        $fatal(1, "kbs_pll_model: pump legs must not be negative");
    end
    leak       = entry_seen[REQUIRED + 12] ? entry[REQUIRED + 12] : 0.0;
    ota_offset = entry_seen[REQUIRED + 13] ? entry[REQUIRED + 13] : 0.0;
    r_preset   = entry_seen[REQUIRED + 14] ? entry[REQUIRED + 14] : 0.0;
    if (!(r_preset >= 0.0))
      $fatal(1, "kbs_pll_model: r_preset must not be negative");

    if (!(fref > 0.0 && r1 > 0.0 && c1 > 0.0 && r3 > 0.0 && c3 > 0.0 && a0 > 0.0
          && rout > 0.0 && dn_ratio > 0.0 && i_unit >= 0.0 && t_reset >= 0.0))
      $fatal(1, "kbs_pll_model: fref, R, C, a0, rout and dn_ratio must be positive");
    if (!(vref > 0.0 && vref < vdd && vhigh > vref && vhigh < vdd))
      $fatal(1, "kbs_pll_model: needs 0 < vref < vhigh < vdd");

    // same algebra as filter_coefficients of the loop model
    period = 1.0 / fref;
    eps    = 1.0 / (c1 * (r1 + (a0 + 1.0) * rout));
    kappa  = 1.0 / (c1 * (1.0 + r1 / ((a0 + 1.0) * rout)));
    g      = 1.0 / ((1.0 + 1.0 / a0) * (1.0 + r1 / ((a0 + 1.0) * rout)));
    b      = 1.0 / (r3 * c3);
    if (!(eps < 0.5 * b))
      $fatal(1, "kbs_pll_model: integrator pole lies near the R3 C3 pole");
  endtask

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  real t_now;         // model time in s, exact event times
  real v1;            // across C1
  real vc;            // vctrl - vref
  real cycles;        // oscillator cycles since the last divider edge
  int  modulus;
  bit  up, dn, reset_armed;
  real reset_at;
  int  rise_index, fall_index;
  bit  slip_base_set;
  int  slip_base;

  // one interval between events
  logic [2:0] band_now;
  real scale, ceiling;
  real i_pump;
  real a_drive, g_drive;       // vo = a_drive + g_drive v1
  real lambda, u1;             // dv1/dt = -lambda v1 + u1
  real drive_d, drive_k;
  bit  settled;
  real settled_hz;
  real t_rise, t_fall, t_event;
  real target;
  bit  crossing_due;
  real cached_s, cached_gain;

  // --------------------------------------------------------------------------
  // Closed forms over one interval
  // --------------------------------------------------------------------------

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // 1 - exp(-x), accurate for small x
  function automatic real one_minus_exp(real x);
    if (magnitude(x) < 1.0e-3)
      return x * (1.0 - x / 2.0 * (1.0 - x / 3.0 * (1.0 - x / 4.0 * (1.0 - x / 5.0))));
    return 1.0 - $exp(-x);
  endfunction

  function automatic real frequency(real vc_value);
    real f;
    f = scale * (f0[band_now] + df[band_now]
                 * $tanh((vref + vc_value - v0[band_now]) / vs[band_now]));
    if (ceiling > 0.0 && f > ceiling) f = ceiling;
    return f;
  endfunction

  function automatic real v1_at(real s);
    real f_l;
    if (lambda == 0.0) return v1 + s * u1;
    f_l = one_minus_exp(lambda * s) / lambda;
    return $exp(-lambda * s) * v1 + f_l * u1;
  endfunction

  // vc(s) = D + (vc - D) exp(-b s) - K (1 - exp(-lambda s)) / lambda, the
  // closed form of the loop model regrouped so that no term grows as 1/eps
  function automatic real vc_at(real s);
    real f_l;
    f_l = lambda > 0.0 ? one_minus_exp(lambda * s) / lambda : s;
    return drive_d + (vc - drive_d) * $exp(-b * s) - drive_k * f_l;
  endfunction

  function automatic real frequency_at(real s);
    return frequency(vc_at(s));
  endfunction

  // oscillator cycles gained over s, Gauss-Legendre on 8 nodes
  function automatic real phase_gain(real s);
    real sum;
    if (s <= 0.0) return 0.0;
    if (settled) return settled_hz * s;
    if (s == cached_s) return cached_gain;
    sum = 0.05061426814518853 * (frequency_at(s * 0.01985507175123191)
                               + frequency_at(s * 0.98014492824876809))
        + 0.11119051722668721 * (frequency_at(s * 0.10166676129318664)
                               + frequency_at(s * 0.89833323870681336))
        + 0.15685332293894344 * (frequency_at(s * 0.23723379504183550)
                               + frequency_at(s * 0.76276620495816450))
        + 0.18134189168918083 * (frequency_at(s * 0.40828267875217511)
                               + frequency_at(s * 0.59171732124782483));
    cached_s = s;
    cached_gain = s * sum;
    return cached_gain;
  endfunction

  // time into the interval at which the cycle count reaches target, or -1
  function automatic real crossing_time(real level, real s_max);
    real start, finish, s, s_new, low, high, value;
    start = cycles - level;
    if (start >= 0.0) return 0.0;
    if (settled) begin
      s = -start / settled_hz;
      return s <= s_max ? s : -1.0;
    end
    finish = start + phase_gain(s_max);
    if (finish < 0.0) return -1.0;

    // Newton with a bisection fallback, as the loop model
    low = 0.0;
    high = s_max;
    s = finish > start ? s_max * (-start) / (finish - start) : 0.0;
    for (int k = 0; k < 40; k++) begin
      value = start + phase_gain(s);
      if (value < 0.0) low = s;
      else high = s;
      s_new = s - value / frequency_at(s);
      if (s_new < low || s_new > high) s_new = 0.5 * (low + high);
      if (magnitude(s_new - s) <= 1.0e-15 * s + 1.0e-27) return s_new;
      s = s_new;
    end
    return s;
  endfunction

  // time for a free v1 to reach level on its way to v_inf
  function automatic real time_to(real level, real v_inf);
    if (!((level - v1) * (v_inf - level) > 0.0)) return NEVER;
    return $ln((v1 - v_inf) / (level - v_inf)) / lambda;
  endfunction

  function automatic real smaller(real x, real y);
    return x < y ? x : y;
  endfunction

  // --------------------------------------------------------------------------
  // Planning: inputs, filter mode and the next event
  // --------------------------------------------------------------------------

  task automatic plan();
    bit  active, pump_on;
    real i_up, i_dn, r_path, offset, top, bottom, a_free, raw, v1_high, v1_low, v_inf, t_bound;
    int  direction;

    // An unknown enable counts as low, an unknown band keeps the last one,
    // and an unknown msel is counted as illegal at the divider edge.
    if (!$isunknown(band)) band_now = band;
    scale   = freq_scale;
    ceiling = freq_ceiling_hz;
    if (!(is_finite(scale) && scale > 0.0 && is_finite(ceiling) && ceiling >= 0.0))
      $fatal(1, "kbs_pll_model: freq_scale must be positive and freq_ceiling_hz not negative");

    if (pfd_en !== 1'b1) begin
      up = 0;
      dn = 0;
      reset_armed = 0;
    end

    // pump, UP sinks current from the virtual ground
    active  = bias_en === 1'b1 && lf_en === 1'b1;
    pump_on = active && cp_en === 1'b1 && !$isunknown(trim);
    i_up    = 0.0;
    i_dn    = 0.0;
    for (int k = 0; k < 6; k++)
      if (pump_on && trim[k]) begin
        i_up += up_leg[k];
        i_dn += dn_leg[k];
      end
    i_pump  = (dn ? i_dn : 0.0) - (up ? i_up : 0.0) - (active ? leak : 0.0);

    // vsel moves the OTA's reference input, preset shorts C1 through its switch
    offset  = (vsel === 1'b1 ? vhigh - vref : 0.0) + ota_offset;
    r_path  = preset === 1'b1 ? r1 + r_preset : r1;
    top     = vdd - vref;
    bottom  = -vref;
    a_free  = offset - g * r_path * i_pump;
    lambda  = 0.0;
    u1      = 0.0;
    t_bound = NEVER;
    if (preset === 1'b1) v1 = 0.0;

    // The loop model never clips vctrl. Here the OTA output stops at 0 and
    // vdd, and v1 stops where it puts the output at a rail, so the filter
    // does not wind up while the output is clipped.
    if (!active) begin
      // C1 keeps its charge while the OTA is off
      a_drive = bottom;
      g_drive = 0.0;
    end else if (preset === 1'b1) begin
      a_drive = a_free > top ? top : a_free < bottom ? bottom : a_free;
      g_drive = 0.0;
    end else begin
      v1_high = (top - offset) / g;
      v1_low  = (bottom - offset) / g;
      if (v1 > v1_high) v1 = v1_high;
      if (v1 < v1_low) v1 = v1_low;
      v_inf = -kappa * i_pump / eps;
      direction = 0;
      if (v1 >= v1_high - TOL_V && v_inf > v1) begin
        v1 = v1_high;
      end else if (v1 <= v1_low + TOL_V && v_inf < v1) begin
        v1 = v1_low;
      end else begin
        lambda = eps;
        u1 = -kappa * i_pump;
        direction = v_inf > v1 ? 1 : v_inf < v1 ? -1 : 0;
        if (v_inf > v1_high) t_bound = time_to(v1_high, v_inf);
        if (v_inf < v1_low) t_bound = time_to(v1_low, v_inf);
      end

      raw = a_free + g * v1;
      if (raw > top + TOL_V || (raw >= top - TOL_V && direction > 0)) begin
        a_drive = top;
        g_drive = 0.0;
        if (direction < 0) t_bound = smaller(t_bound, time_to((top - a_free) / g, v_inf));
      end else if (raw < bottom - TOL_V || (raw <= bottom + TOL_V && direction < 0)) begin
        a_drive = bottom;
        g_drive = 0.0;
        if (direction > 0) t_bound = smaller(t_bound, time_to((bottom - a_free) / g, v_inf));
      end else begin
        a_drive = a_free;
        g_drive = g;
        if (direction > 0) t_bound = smaller(t_bound, time_to((top - a_free) / g, v_inf));
        if (direction < 0) t_bound = smaller(t_bound, time_to((bottom - a_free) / g, v_inf));
      end
    end

    drive_d = a_drive + g_drive * (b * v1 - u1) / (b - lambda);
    drive_k = b * g_drive * (lambda * v1 - u1) / (b - lambda);

    // held output: once vctrl has settled the frequency is constant
    settled = 0;
    cached_s = -1.0;
    if (g_drive == 0.0 && magnitude(vc - a_drive) < 1.0e-13) begin
      vc = a_drive;
      settled_hz = frequency(vc);
      settled = 1;
    end

    vctrl_v      = vref + vc;
    frequency_hz = settled ? settled_hz : frequency(vc);

    // A rail that is reached within the 1 fs time grid is stepped over,
    // because a shorter step leaves the time where it is and repeats.
    if (t_bound < MIN_STEP_S) t_bound = MIN_STEP_S;

    // next event
    t_rise  = (rise_index + 0.5) * period;
    t_fall  = fall_index * period;
    t_bound = smaller(t_now + t_bound, smaller(t_rise, t_fall));
    if (reset_armed) t_bound = smaller(t_bound, reset_at);
    target  = div_clk ? 0.5 * modulus : modulus;
    t_event = crossing_time(target, t_bound - t_now);
    crossing_due = t_event >= 0.0;
    t_event = crossing_due ? t_now + t_event : t_bound;
  endtask

  // --------------------------------------------------------------------------
  // Events
  // --------------------------------------------------------------------------

  // At a divider crossing the count is the target by definition, which
  // saves one phase integral an edge.
  task automatic advance_to(real t_next, bit at_crossing);
    real s, gain, v1_next, vc_next;
    s = t_next - t_now;
    if (s > 0.0) begin
      gain = at_crossing ? target - cycles : phase_gain(s);
      v1_next = v1_at(s);
      vc_next = vc_at(s);
      cycles += gain;
      v1 = v1_next;
      vc = vc_next;
    end
    if (at_crossing) cycles = target;
    t_now = t_next;
  endtask

  task automatic arm_reset();
    if (up && dn && !reset_armed) begin
      if (t_reset > 0.0) begin
        reset_at = t_now + t_reset;
        reset_armed = 1;
      end else begin
        up = 0;
        dn = 0;
      end
    end
  endtask

  // The counter loads its modulus at terminal count, so a new msel takes
  // effect one divider period after it is written.
  task automatic divider_edge();
    cycles = 0.0;
    divider_edges++;
    last_error_ps = (t_now - ($floor(t_now / period) + 0.5) * period) * 1.0e12;
    if (!slip_base_set) begin
      slip_base = ref_edges - divider_edges;
      slip_base_set = 1;
    end
    slips = ref_edges - divider_edges - slip_base;
    if ($isunknown(msel) || msel == 2'b11) illegal_msel++;
    else modulus = 2 * (7 + int'(msel));
    if (pfd_en === 1'b1 && fb_en === 1'b1) begin
      dn = 1;
      arm_reset();
    end
    div_clk = 1'b1;
  endtask

  task automatic handle_events();
    if (crossing_due) begin
      if (div_clk) div_clk = 1'b0;
      else divider_edge();
    end
    if (reset_armed && t_now == reset_at) begin
      up = 0;
      dn = 0;
      reset_armed = 0;
    end
    if (t_now == t_rise) begin
      ref_edges++;
      rise_index++;
      if (pfd_en === 1'b1 && ref_en === 1'b1) begin
        up = 1;
        arm_reset();
      end
      ref_clk = 1'b1;
    end
    if (t_now == t_fall) begin
      fall_index++;
      ref_clk = 1'b0;
    end
  endtask

  // --------------------------------------------------------------------------
  // Main loop
  // --------------------------------------------------------------------------

  // A replan leaves its old timer running, so each timer carries the plan
  // number and only the newest one wakes the loop. A disabled fork per event
  // ran in quadratic time in Verilator.
  event wake;
  int   plan_number = 0;
  bit   timer_fired;

  task automatic timer(int number, real delay_ps);
    #(delay_ps);
    if (number == plan_number) begin
      timer_fired = 1;
      -> wake;
    end
  endtask

  always @(bias_en or lf_en or preset or vsel or pfd_en or cp_en or ref_en or fb_en
           or band or trim
           or freq_scale or freq_ceiling_hz)
    -> wake;

  initial begin : run
    string path;
    real   delay_ps, t_next;

    ref_clk = 1'b0;
    div_clk = 1'b0;
    path = PARAMS;
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "kbs_pll_model: no parameter file (PARAMS or +params=PATH)");
    read_parameters(path);
    apply_parameters();

    // let the testbench set knobs and controls at time 0 first
    #0;
    if (!is_finite(start_phase))
      $fatal(1, "kbs_pll_model: start_phase is not finite");
    modulus = ($isunknown(msel) || msel == 2'b11) ? 16 : 2 * (7 + int'(msel));
    band_now = $isunknown(band) ? 3'd0 : band;
    t_now = 0.0;
    v1 = 0.0;
    vc = 0.0;
    cycles = modulus * (1.0 - start_phase - $floor(1.0 - start_phase));
    up = 0;
    dn = 0;
    reset_armed = 0;
    rise_index = 0;
    fall_index = 1;
    slip_base_set = 0;

    forever begin
      plan();
      delay_ps = t_event * 1.0e12 - $realtime;
      if (delay_ps < 0.0) delay_ps = 0.0;
      timer_fired = 0;
      plan_number++;
      fork
        timer(plan_number, delay_ps);
      join_none
      @(wake);

      if (timer_fired) begin
        advance_to(t_event, crossing_due);
        handle_events();
      end else begin
        t_next = $realtime * 1.0e-12;
        advance_to(t_next > t_event ? t_event : t_next < t_now ? t_now : t_next, 0);
      end
    end
  end

endmodule
