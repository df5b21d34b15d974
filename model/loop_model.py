# ============================================================================
# loop_model.py  Nonlinear model of the ring PLL loop
# ============================================================================

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

FREF_HZ        = 250e6     # reference frequency
TRIM_MIN       = 1
TRIM_MAX       = 63
TABLE_N        = 16        # divider ratio of the gain table
TABLE_CYCLES   = 2048      # reference cycles of one gain-table count
TABLE_STEP_V   = 0.06      # vhigh - vref
TRIM_BITS      = 6         # binary legs of the pump
TRIM_AIM_HZ    = 39.0625e6 # (Iup + Idn)/2 g R1 Kvco / N after trim, T = 160
GAIN_POINT     = 3         # fraction bits of the measured gain
COUNT_BITS     = 14        # width of the logic's counts and quotients
TARGET_BITS    = 10        # width of the logic's TARGET register

SEARCH_CYCLES  = 16 + 136 + 17 + 1  # band choice, confirm, trim, close

LOCK_CODE      = 16        # trim while the loop locks between bursts
MEASURE_CODE   = 12        # trim of the forced windows
PROBE_CYCLES   = 512       # reference cycles of the first lock at each N
DITHER_CYCLES  = 10        # reference cycles of vctrl held before each burst
FORCE_WAIT     = 6         # reference cycles before each count
FORCE_CYCLES   = 16        # reference cycles of each count
RELOCK_CYCLES  = 128       # reference cycles of the relock after a burst
BURSTS         = 32        # bursts of four forced windows
COUNT_LEAD     = 3.5       # reference cycles by which each count leads its window
WINDOW_ORDER   = ("up", "dn", "dn", "up")      # forced windows of a burst
MEASURED_N     = (14, 16, 18)                  # divider ratios of a cold start
WEAK_CODE      = 95        # largest code held at 63, a third above it

LOCK_WINDOW    = 32        # reference cycles of one lock-detector window
LOCK_WINDOWS   = 4         # exact windows before lock is asserted
LOCK_MAX       = 1500      # reference cycles simulated before giving up
LOCK_PHASES    = np.linspace(-0.5, 0.5, 8, endpoint=False)   # first fb edge

PUMP_FACTORS   = np.linspace(1.0, 2.5, 16)     # floquet_max sweep of Icp

# Gauss-Legendre rule on [0, 1] for the phase integral
_nodes, _weights = np.polynomial.legendre.leggauss(24)
GAUSS_NODES    = 0.5 * (_nodes + 1.0)
GAUSS_WEIGHTS  = 0.5 * _weights


# ----------------------------------------------------------------------------
# Oscillator curve
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TanhCurve:
    """f(v) = f0 + df tanh((v - v0) / vs) of one band, in Hz.

    The tanh form follows "Nonlinear Dynamics of Microwave Synthesizers:
    Stability and Noise", section II.C, which keeps the saturation of the
    oscillator at both ends of its control range.
    """
    f0: float
    df: float
    v0: float
    vs: float

    def __post_init__(self):
        for name in ("f0", "df", "v0", "vs"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"curve parameter {name} is not finite")
        if self.df <= 0 or self.vs <= 0:
            raise ValueError("frequency must rise with vctrl (df, vs > 0)")
        if self.f0 - self.df <= 0:
            raise ValueError("curve reaches zero frequency (f0 - df <= 0)")

    def frequency(self, v):
        return self.f0 + self.df * np.tanh((v - self.v0) / self.vs)

    def kvco(self, v):
        """Slope of the curve (oscillator gain) in Hz/V."""
        return self.df / self.vs / np.cosh((v - self.v0) / self.vs) ** 2

    def voltage(self, f):
        """Control voltage at which the band runs at f."""
        ratio = (f - self.f0) / self.df
        if not abs(ratio) < 1:
            raise ValueError(f"{f / 1e9:.4f} GHz lies outside the band "
                             f"({(self.f0 - self.df) / 1e9:.4f} to "
                             f"{(self.f0 + self.df) / 1e9:.4f} GHz)")
        return self.v0 + self.vs * math.atanh(ratio)


def fit_tanh(v, f):
    """Fit a TanhCurve to measured points; returns (curve, worst error in Hz)."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.ndim != 1 or f.ndim != 1 or v.shape != f.shape:
        raise ValueError(f"{v.size} voltages against {f.size} frequencies")
    if v.size < 5:
        raise ValueError(f"{v.size} points, at least 5 needed for 4 parameters")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise ValueError("curve holds NaN or infinite values")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0):
        raise ValueError("control voltages repeat")

    # start from the curve's midpoint and steepest slope
    slope = np.diff(f) / np.diff(v)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise ValueError("frequency does not rise with vctrl")
    amplitude = max(0.5 * (f[-1] - f[0]), 1e-3 * np.max(np.abs(f)))
    guess = [0.5 * (f[0] + f[-1]),
             amplitude,
             0.5 * (v[steepest] + v[steepest + 1]),
             amplitude / slope[steepest]]

    scale = np.array([np.max(np.abs(f)), np.max(np.abs(f)), 1.0, 1.0])

    def residual(x):
        f0, df, v0, vs = x * scale
        return (f0 + df * np.tanh((v - v0) / vs) - f) / scale[0]

    lower = [-np.inf, 0.0, -np.inf, 1e-6]
    fit = least_squares(residual, np.array(guess) / scale,
                        bounds=(lower, np.inf), x_scale="jac",
                        xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=2000)
    f0, df, v0, vs = fit.x * scale
    curve = TanhCurve(float(f0), float(df), float(v0), float(vs))
    worst = float(np.max(np.abs(curve.frequency(v) - f)))
    return curve, worst


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParameters:
    """One loop at one corner, in SI units (A0 in V/V, curve in Hz)."""
    N:          int   = 16
    Icp:        float = 72e-6
    R1:         float = 4.7e3
    C1:         float = 30e-12
    R3:         float = 1.5e3
    C3:         float = 1.5e-12
    A0:         float = 56.0          # 35 dB
    Rout:       float = 100e3
    vref:       float = 0.35
    curve:      TanhCurve = field(default_factory=lambda:
                                  TanhCurve(4.0e9, 0.6e9, 0.35, 0.3))
    t_reset:    float = 40e-12
    dn_ratio:   float = 1.0           # dn current over up current
    fref:       float = FREF_HZ
    leak:       float = 0.0           # pump leak while enabled, raising vctrl as up does
    ota_offset: float = 0.0           # input offset of the OTA, moving vctrl with it

    def __post_init__(self):
        if int(self.N) != self.N or self.N < 1:
            raise ValueError(f"N must be a positive integer, got {self.N}")
        for name in ("Icp", "R1", "C1", "R3", "C3", "fref", "dn_ratio"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be finite and positive")
        for name in ("A0", "Rout"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive (inf allowed)")
        if not (math.isfinite(self.t_reset) and self.t_reset >= 0):
            raise ValueError("t_reset must be finite and not negative")
        for name in ("vref", "leak", "ota_offset"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def v_rest(self):
        """vctrl that the OTA holds with no current through R1."""
        return self.vref + self.ota_offset

    @property
    def v_lock(self):
        return self.curve.voltage(self.N * self.fref)


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def epsilon(A0, Rout, R1, C1):
    """Integrator pole of the active filter in rad/s.

    The pump's Rout loads the virtual ground and the OTA has a gain of A0
    (vo = -A0 vx). KCL at the virtual ground gives

        eps = 1 / (C1 (R1 + (A0 + 1) Rout))

    which tends to 1 / (A0 Rout C1) for a large A0. The displaced pole is the
    one of "Nonlinear Dynamics of Microwave Synthesizers: Stability and
    Noise", section II.B.
    """
    for name, value in (("A0", A0), ("Rout", Rout), ("R1", R1), ("C1", C1)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    return 1.0 / (C1 * (R1 + (A0 + 1) * Rout))


def filter_coefficients(p):
    """(eps, kappa, g) of  dv1/dt = -eps v1 - kappa i  and  vo = g (v1 - R1 i)."""
    eps = epsilon(p.A0, p.Rout, p.R1, p.C1)
    leak = p.R1 / ((p.A0 + 1) * p.Rout)
    kappa = 1.0 / (p.C1 * (1 + leak))
    g = 1.0 / ((1 + 1 / p.A0) * (1 + leak))
    return eps, kappa, g


def rates(p, x, i):
    """State equations for a pump current i (A, into the virtual ground).

    x = (v1, vc, phi): v1 across C1, vc = vctrl - v_rest, and phi the
    oscillator phase in cycles minus the ideal N fref t.
    """
    v1, vc, phi = x
    _, _, g = filter_coefficients(p)

    vo = g * (v1 - p.R1 * i)                      # OTA output
    vx = -vo / p.A0                               # virtual ground
    dv1 = (vo - vx - v1) / (p.R1 * p.C1)          # current through R1, C1
    dvc = (vo - vc) / (p.R3 * p.C3)
    dphi = p.curve.frequency(p.v_rest + vc) - p.N * p.fref
    return np.array([dv1, dvc, dphi])


def filter_impedance(p, s):
    """Z(s) = vo / (-i) of the active filter, before the R3 C3 pole.

        Z(s) = (1 + s R1 C1) / (Ceff (s + eps)),
        Ceff = C1 (1 + 1/A0 + R1 / (A0 Rout))
    """
    eps = epsilon(p.A0, p.Rout, p.R1, p.C1)
    c_eff = p.C1 * (1 + 1 / p.A0 + p.R1 / (p.A0 * p.Rout))
    return (1 + s * p.R1 * p.C1) / (c_eff * (s + eps))


# ----------------------------------------------------------------------------
# Transient: state equations between edges, sequential PFD
# ----------------------------------------------------------------------------

class Transient:
    """Event-driven run of the loop from t = 0, a falling reference edge.

    The filter states are advanced in closed form for the constant pump
    current between two events and the phase by Gauss-Legendre quadrature of
    f(vctrl). Reference edges fall at (k + 1/2) T - ref_shift, and divider edge
    m when N fref t + phi = N (m + 1/2). The PFD is the tri-state detector as a
    sequential machine with memory, as the JK detector of "Nonlinear Dynamics
    of Microwave Synthesizers: Stability and Noise", section II.D.2: a
    reference edge sets up, a divider edge sets dn, and both clear t_reset
    after both are set. vctrl is not clipped at the rails, so a run that
    winds the filter far outside the control range is not physical.
    """

    def __init__(self, p, x0, ref_shift=0.0):
        if not abs(ref_shift) < 0.5 * p.period:
            raise ValueError("reference shift must be under half a period")
        self.p = p
        self.eps, self.kappa, self.g = filter_coefficients(p)
        self.b = 1.0 / (p.R3 * p.C3)
        if not self.eps < 0.5 * self.b:
            raise ValueError("integrator pole lies near the R3 C3 pole")
        self.detuning = p.curve.f0 - p.N * p.fref
        self.ref_shift = ref_shift

        self.t = 0.0
        self.x = np.array(x0, dtype=float)
        self.up = self.dn = False
        self.reset_at = math.inf
        self.cycle = 0
        self.m_next = math.floor(self.x[2] / p.N - 0.5) + 1

        self.sections = [self.x.copy()]
        self.segments = []                        # (span, pump current)
        self.ref_edges = []
        self.divider_index = []
        self.divider_edges = []

    # pump
    def current(self):
        return self.p.Icp * (self.p.dn_ratio * self.dn - self.up) - self.p.leak

    # closed form over s seconds at constant current (s may be an array)
    def filter_state(self, i, s):
        eps, b, g = self.eps, self.b, self.g
        v1, vc = self.x[0], self.x[1]
        e_eps, e_b = np.exp(-eps * s), np.exp(-b * s)
        f_eps = -np.expm1(-eps * s) / eps if eps > 0 else s
        f_b = -np.expm1(-b * s) / b
        u1 = -self.kappa * i                      # into v1
        u2 = -b * g * self.p.R1 * i               # into vc
        v1_s = e_eps * v1 + f_eps * u1
        vc_s = (b * g * (e_eps - e_b) / (b - eps) * v1 + e_b * vc
                + b * g * (f_eps - f_b) / (b - eps) * u1 + f_b * u2)
        return v1_s, vc_s

    def phase(self, i, s):
        if s == 0:
            return self.x[2]
        _, vc = self.filter_state(i, s * GAUSS_NODES)
        c = self.p.curve
        offset = self.detuning + c.df * np.tanh(
            (self.p.v_rest + vc - c.v0) / c.vs)
        return self.x[2] + s * float(np.dot(GAUSS_WEIGHTS, offset))

    def advance(self, i, s):
        v1, vc = self.filter_state(i, s)
        self.x = np.array([v1, vc, self.phase(i, s)])
        self.t += s
        self.segments.append((s, i))

    def divider_crossing(self, i, s_max):
        """Time into the segment of the next divider edge, or None."""
        p = self.p
        t_m = (self.m_next + 0.5) / p.fref
        base = p.N * p.fref * (self.t - t_m)

        # divider phase past edge m, in oscillator cycles
        def past(s):
            return base + p.N * p.fref * s + self.phase(i, s)

        start, end = past(0.0), past(s_max)
        if end < 0:
            return None
        low, high = 0.0, s_max
        s = s_max * (-start) / (end - start) if end > start else 0.0
        for _ in range(40):
            value = past(s)
            if value < 0:
                low = s
            else:
                high = s
            _, vc = self.filter_state(i, s)
            step = value / float(p.curve.frequency(p.v_rest + vc))
            s_new = s - step
            if not low <= s_new <= high:
                s_new = 0.5 * (low + high)
            if abs(s_new - s) <= 4 * np.spacing(max(s, 1e-15)):
                return s_new
            s = s_new
        return s

    def run(self, cycles):
        T = self.p.period
        for _ in range(cycles):
            t_end = (self.cycle + 1) * T
            t_ref = (self.cycle + 0.5) * T - self.ref_shift
            ref_pending = True
            while True:
                i = self.current()
                t_next = min(t_end, t_ref if ref_pending else math.inf,
                             self.reset_at)
                s = t_next - self.t
                crossing = self.divider_crossing(i, s)
                if crossing is not None:
                    self.advance(i, crossing)
                    self.divider_index.append(self.m_next)
                    self.divider_edges.append(self.t)
                    self.m_next += 1
                    self.dn = True
                    self.arm_reset()
                    continue

                self.advance(i, s)
                self.t = t_next
                if t_next == self.reset_at:
                    self.up = self.dn = False
                    self.reset_at = math.inf
                if ref_pending and t_next == t_ref:
                    ref_pending = False
                    self.ref_edges.append(t_ref)
                    self.up = True
                    self.arm_reset()
                if t_next == t_end:
                    break
            self.cycle += 1
            self.sections.append(self.x.copy())
        return self

    def arm_reset(self):
        if self.up and self.dn and self.reset_at == math.inf:
            if self.p.t_reset > 0:
                self.reset_at = self.t + self.p.t_reset
            else:
                self.up = self.dn = False

    def divider_edge(self, m):
        index = self.divider_index.index(m)
        return self.divider_edges[index]


# ----------------------------------------------------------------------------
# Locked cycle and Floquet multipliers
# ----------------------------------------------------------------------------

# Central-difference steps of (v1, vc, phi) in V, V and cycles. The map's
# second derivative jumps where the pump pulse changes sign, which is exactly
# at a lock with no static offset, so the steps are kept small (1e-7 cycles
# is 25 as at 4 GHz) to hold that error well under 1e-6.
STEPS = np.array([1e-7, 1e-7, 1e-7])

# Resolution of the R3 C3 pole. A difference step moves the pump pulse by a
# few as, and that pulse must act as an impulse on R3 C3, so R3 C3 must be at
# least POLE_STEPS times the step. The 24-point phase quadrature integrates a
# decay exp(-t / R3 C3) to 1e-14 over 60 time constants but only to 1e-4 over
# 200, so a segment that follows a pump pulse may span at most SPAN_POLES.
POLE_STEPS    = 1000
SPAN_POLES    = 60


def period_map(p, x):
    """State one reference period after the section x, PFD idle at both ends."""
    run = Transient(p, x).run(1)
    if run.up or run.dn:
        raise ValueError("PFD still active at the end of the period")
    return run.sections[-1]


def jacobian(p, x, steps=STEPS):
    """Monodromy matrix of the one-period map by central differences."""
    x = np.asarray(x, dtype=float)
    columns = []
    for k in range(3):
        h = np.zeros(3)
        h[k] = steps[k]
        columns.append((period_map(p, x + h) - period_map(p, x - h))
                       / (2 * steps[k]))
    return np.column_stack(columns)


def locked_state(p, iterations=20):
    """Fixed point (v1, vc, phi) of the one-period map at the section.

    With eps > 0 the integrator needs an average pump current
    i = -eps v1 / kappa, so the divider edge sits a static offset from the
    reference edge. The start point takes that offset from the averaged loop.
    """
    eps, kappa, g = filter_coefficients(p)
    vc = p.v_lock - p.v_rest
    v1 = vc / g
    i_average = -eps * v1 / kappa
    phi = (i_average + p.leak) * p.N / p.Icp
    x = np.array([v1, vc, phi])

    tolerance = np.array([1e-13, 1e-13, 1e-12])
    for _ in range(iterations):
        residual = period_map(p, x) - x
        step = np.linalg.solve(jacobian(p, x) - np.eye(3), -residual)
        x = x + step
        if np.all(np.abs(step) < tolerance):
            return x
    raise RuntimeError("locked cycle not found (Newton did not converge)")


def resolved_locked_state(p, step_s):
    """Locked state of a loop whose R3 C3 pole the map resolves, else ValueError.

    step_s is the largest time shift of a pump edge that a difference step
    makes. The continuous-time routines (bandwidth_mhz, peaking_db) serve a
    loop with a negligible third pole.
    """
    tau = p.R3 * p.C3
    if tau < POLE_STEPS * step_s:
        raise ValueError(f"R3 C3 = {tau:.3g} s is under {POLE_STEPS} difference "
                         f"steps of {step_s:.3g} s, so the map cannot resolve "
                         f"the third pole")
    x = locked_state(p)
    segments = Transient(p, x).run(1).segments
    idle = -p.leak
    longest = max((span for (_, before), (span, _) in zip(segments, segments[1:])
                   if before != idle), default=0.0)
    if longest > SPAN_POLES * tau:
        raise ValueError(f"a segment after a pump pulse spans {longest / tau:.0f} "
                         f"times R3 C3 = {tau:.3g} s, over the {SPAN_POLES} that "
                         f"the phase quadrature resolves")
    return x


def static_offset_ps(p):
    """Divider edge time minus reference edge time in lock, in ps."""
    run = Transient(p, locked_state(p)).run(1)
    return (run.divider_edge(0) - run.ref_edges[0]) * 1e12


def reference_spur_dbc(p):
    """Reference sideband of the oscillator in lock, in dBc (-inf for none).

    The oscillator's frequency over one locked period is integrated against
    exp(-j 2 pi fref t) by the segments' quadrature, and its fundamental F1
    gives the narrowband FM sideband 20 log10(F1 / (2 fref)). Unequal up and
    dn currents, the leak and the integrator's own leak all set it.
    """
    x = locked_state(p)
    segments = Transient(p, x).run(1).segments
    replay = Transient(p, x)
    c = p.curve
    fundamental = 0.0
    for span, current in segments:
        if span > 0:
            times = replay.t + span * GAUSS_NODES
            _, vc = replay.filter_state(current, span * GAUSS_NODES)
            frequency = c.df * np.tanh((p.v_rest + vc - c.v0) / c.vs)
            fundamental += span * np.dot(GAUSS_WEIGHTS,
                                         frequency * np.exp(-2j * np.pi * p.fref * times))
        replay.advance(current, span)
    amplitude = 2 * abs(fundamental) * p.fref
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / (2 * p.fref))


def floquet(p):
    """Floquet multipliers of the locked cycle, largest modulus first.

    They are the eigenvalues of the monodromy matrix of the one-period map,
    as in "Nonlinear Dynamics of Microwave Synthesizers: Stability and
    Noise", section III.B.2. The map holds the switching instants, found by
    event detection, so its central differences include them. A loop whose
    third pole the map cannot resolve raises ValueError.
    """
    x = resolved_locked_state(p, STEPS[2] / (p.N * p.fref))
    multipliers = np.linalg.eigvals(jacobian(p, x))
    return multipliers[np.argsort(-np.abs(multipliers))]


def floquet_trimmed(p):
    """Largest multiplier modulus at the pump current of p."""
    return float(np.max(np.abs(floquet(p))))


def floquet_max(p, factors=PUMP_FACTORS):
    """Largest multiplier modulus over pump currents factors x Icp."""
    return max(floquet_trimmed(replace(p, Icp=k * p.Icp)) for k in factors)


# ----------------------------------------------------------------------------
# Small-signal closed loop
# ----------------------------------------------------------------------------

def closed_loop(p, f_hz):
    """H(j 2 pi f) from reference phase to divider phase.

        L(s) = Icp Kvco Z(s) / (N s (1 + s R3 C3)),   H = L / (1 + L)

    with Kvco in Hz/V at the lock voltage and the phase in cycles.
    """
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    kvco = p.curve.kvco(p.v_lock)
    loop = (p.Icp * kvco * filter_impedance(p, s)
            / (p.N * s * (1 + s * p.R3 * p.C3)))
    return loop / (1 + loop)


def _gain_db(p, log_f):
    return 20 * np.log10(np.abs(closed_loop(p, 10.0 ** log_f)))


def bandwidth_mhz(p):
    """Highest frequency where |H| falls through -3 dB, in MHz."""
    log_f = np.linspace(3, 11, 1601)
    gain = _gain_db(p, log_f) + 10 * np.log10(2)
    above = np.flatnonzero(gain >= 0)
    if above.size == 0 or above[-1] == log_f.size - 1:
        raise ValueError("no -3 dB point between 1 kHz and 100 GHz")
    k = above[-1]
    root = brentq(lambda x: _gain_db(p, x) + 10 * np.log10(2),
                  log_f[k], log_f[k + 1], xtol=1e-14)
    return 10.0 ** root / 1e6


def peaking_db(p):
    """Largest |H| in dB (0 dB when H never rises above its DC value)."""
    log_f = np.linspace(3, 11, 1601)
    gain = _gain_db(p, log_f)
    k = int(np.argmax(gain))
    if k in (0, log_f.size - 1):
        return max(0.0, float(gain[k]))
    best = minimize_scalar(lambda x: -_gain_db(p, x),
                           bounds=(log_f[k - 1], log_f[k + 1]),
                           method="bounded", options={"xatol": 1e-10})
    return max(0.0, float(-best.fun))


def sampled_gain(p, f_hz):
    """|H| of the sampled loop, reference phase to divider phase, at f_hz.

    The loop is linearised over one reference period about its locked
    cycle, x_k+1 = M x_k + b s_k, where M is the monodromy matrix and s_k the
    reference edge's advance in cycle k. The divider edge advances by
    phi / (N fref), so H(z) = c (zI - M)^-1 b / (N fref) with c = (0, 0, 1).
    """
    h = 1e-13
    x = resolved_locked_state(p, max(h, STEPS[2] / (p.N * p.fref)))
    M = jacobian(p, x)
    b = (Transient(p, x, ref_shift=h).run(1).sections[-1]
         - Transient(p, x, ref_shift=-h).run(1).sections[-1]) / (2 * h)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if not np.all(np.isfinite(f)) or np.any(f < 0) or np.any(f > 0.5 * p.fref):
        raise ValueError("frequency outside 0 to fref/2")
    z = np.exp(2j * np.pi * f / p.fref)
    gain = np.array([np.linalg.solve(zk * np.eye(3) - M, b)[2] for zk in z])
    return np.abs(gain) / (p.N * p.fref)


def sampled_bandwidth_mhz(p):
    """Lowest frequency where the sampled |H| falls through -3 dB, in MHz."""
    f = np.linspace(1e3, 0.5 * p.fref, 2001)
    gain = sampled_gain(p, f)
    below = np.flatnonzero(gain < 2 ** -0.5)
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point below fref/2")
    k = below[0]
    root = brentq(lambda x: float(sampled_gain(p, x)[0]) - 2 ** -0.5,
                  f[k - 1], f[k], xtol=1.0)
    return root / 1e6


def sampled_peaking_db(p):
    """Largest sampled |H| below fref/2 in dB (0 dB when never above 1)."""
    f = np.linspace(1e3, 0.5 * p.fref, 2001)
    return max(0.0, float(20 * np.log10(np.max(sampled_gain(p, f)))))


# ----------------------------------------------------------------------------
# Phase step and lock time
# ----------------------------------------------------------------------------

def step_response(p, step_ps, cycles):
    """Phase error in ps at each reference edge after a reference step.

    The loop starts on its locked cycle and the reference moves step_ps early
    from the first edge on. The error is the divider edge time minus the
    reference edge time (positive when the reference leads), static offset
    included.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles}")
    run = Transient(p, locked_state(p), ref_shift=step_ps * 1e-12)
    run.run(int(cycles))
    return np.array([(run.divider_edge(k) - run.ref_edges[k]) * 1e12
                     for k in range(int(cycles))])


def step_response_from(p, first_error_ps, frequency_error_hz, cycles):
    """Phase error in ps at each reference edge, from a measured start.

    The filter starts where the oscillator runs frequency_error_hz away from
    N fref, and the reference is shifted so that the first edge's error is
    first_error_ps, as measured on transistors when the loop closes.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles}")
    for name, value in (("first error", first_error_ps),
                        ("frequency error", frequency_error_hz)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    _, _, g = filter_coefficients(p)
    vc = p.curve.voltage(p.N * p.fref + frequency_error_hz) - p.v_rest
    x = np.array([vc / g, vc, 0.0])

    def first_error(shift):
        run = Transient(p, x, ref_shift=shift).run(1)
        return (run.divider_edge(0) - run.ref_edges[0]) * 1e12

    # the first error grows one for one with the shift
    shift = 0.0
    for _ in range(3):
        shift += (first_error_ps - first_error(shift)) * 1e-12
    run = Transient(p, x, ref_shift=shift).run(int(cycles))
    return np.array([(run.divider_edge(k) - run.ref_edges[k]) * 1e12
                     for k in range(int(cycles))])


def lock_time_us(p, phases=LOCK_PHASES):
    """Worst time from an N write to lock asserted, in us.

    The search steps take SEARCH_CYCLES. The loop then closes with C1 shorted
    (v1 = 0) and vctrl preset at vref, the first divider edge placed at each
    of phases (share of a period from the reference edge). Lock is asserted
    after LOCK_WINDOWS back-to-back windows that count exactly LOCK_WINDOW
    divider edges. A loop that is not locked after LOCK_MAX cycles gives inf.
    """
    times = []
    for phase in phases:
        if not -0.5 <= phase < 0.5:
            raise ValueError(f"phase {phase} lies outside [-0.5, 0.5)")
        run = Transient(p, [0.0, 0.0, -p.N * phase])
        exact = 0
        locked = math.inf
        for window in range(LOCK_MAX // LOCK_WINDOW):
            start = len(run.divider_edges)
            run.run(LOCK_WINDOW)
            count = len(run.divider_edges) - start
            exact = exact + 1 if count == LOCK_WINDOW else 0
            if exact == LOCK_WINDOWS:
                locked = (window + 1) * LOCK_WINDOW
                break
        times.append((SEARCH_CYCLES + locked) * p.period * 1e6)
    return max(times)


# ----------------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------------

def gain_counts(curve, vref, fref=FREF_HZ):
    """Gain-table counts (C_ref, C_high) of div_clk at vref and vref + 60 mV."""
    counts = [math.floor(TABLE_CYCLES * curve.frequency(v) / (TABLE_N * fref))
              for v in (vref, vref + TABLE_STEP_V)]
    return counts[0], counts[1]


# ----------------------------------------------------------------------------
# Pump legs and the measured trim
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PumpLegs:
    """Current of each binary leg of the pump, up sinking and dn sourcing, in A."""
    up: tuple
    dn: tuple

    def __post_init__(self):
        for name in ("up", "dn"):
            legs = tuple(getattr(self, name))
            if len(legs) != TRIM_BITS:
                raise ValueError(f"{len(legs)} {name} legs, {TRIM_BITS} needed")
            for bit, value in enumerate(legs):
                if isinstance(value, bool) or not (math.isfinite(value) and value > 0):
                    raise ValueError(f"{name} leg {bit} is {value}, not a positive current")
            object.__setattr__(self, name, tuple(float(value) for value in legs))

    @classmethod
    def binary(cls, unit, dn_ratio=1.0):
        """Ideal legs of unit 2^b, dn scaled by dn_ratio."""
        return cls(tuple(unit * 2 ** bit for bit in range(TRIM_BITS)),
                   tuple(dn_ratio * unit * 2 ** bit for bit in range(TRIM_BITS)))

    def currents(self, code):
        """(up, dn) at a trim code."""
        if isinstance(code, bool) or int(code) != code or not 0 <= code < 2 ** TRIM_BITS:
            raise ValueError(f"trim code {code} is not a code from 0 to {2 ** TRIM_BITS - 1}")
        bits = [(int(code) >> bit) & 1 for bit in range(TRIM_BITS)]
        return (sum(b * i for b, i in zip(bits, self.up)),
                sum(b * i for b, i in zip(bits, self.dn)))


@dataclass(frozen=True)
class Measurement:
    """Pump measurement of the logic at one N: the sums of the forced counts
    and the trim code that D = sum_up - sum_dn gives."""
    sum_up: float
    sum_dn: float
    code: int

    @property
    def difference(self):
        return self.sum_up - self.sum_dn


def trim_constant(aim=TRIM_AIM_HZ, fref=FREF_HZ):
    """Target count T of the TARGET register for an aimed product, unrounded.

    The aim is (Iup + Idn)/2 g R1 Kvco / N in Hz at the trimmed code. Over
    the BURSTS x 2 x FORCE_CYCLES counted cycles a direction that code gives
    D = 2 T, so T = 1024 aim / fref.
    """
    return BURSTS * 2 * FORCE_CYCLES * aim / fref


def target_count(aim=TRIM_AIM_HZ):
    """T as the TARGET register holds it for an aimed product in Hz."""
    target = round(trim_constant(aim))
    if not 0 < target < 2 ** TARGET_BITS:
        raise ValueError(f"T = {target} does not fit the {TARGET_BITS}-bit TARGET register")
    return target


def _whole(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        if not (isinstance(value, float) and value.is_integer()):
            raise ValueError(f"{name} must be an integer, got {value}")
    return int(value)


def rounded_quotient(numerator, denominator, bits=COUNT_BITS):
    """round(A / B) half up as the logic's divider gives it, all ones on overflow."""
    numerator, denominator = _whole("numerator", numerator), _whole("denominator", denominator)
    if numerator < 0 or denominator <= 0:
        raise ValueError(f"{numerator} / {denominator} is not a division the logic makes")
    return min((2 * numerator + denominator) // (2 * denominator), 2 ** bits - 1)


def forced_sums(p, legs):
    """Sums (sum_up, sum_dn) of the div_clk counts of the pump measurement
    at p.N on the band p.curve, with the legs at MEASURE_CODE.

    Every burst starts from the locked rest state of the band, which the
    relock restores and the dither holds, and forces the pump up, dn, dn
    and up with the loop filter in place, FORCE_WAIT + FORCE_CYCLES cycles
    a window. A count is the oscillator's phase over FORCE_CYCLES divided
    by N, not rounded, so the sums are the mean of what the counter gives
    whatever the dither, and the BURSTS bursts are alike.

    The PFD controls follow the state by one cycle, and the count that the
    search reads at an edge is the divider's count 2.5 cycles earlier (two
    falling-edge stages and the rising-edge register). Each count therefore
    starts FORCE_WAIT - COUNT_LEAD cycles into its forced window and ends
    COUNT_LEAD cycles before the window ends. The few cycles the PFD takes
    to turn from one direction to the other are not modelled.
    """
    if not isinstance(legs, PumpLegs):
        raise ValueError(f"pump legs expected, got {type(legs).__name__}")
    up, dn = legs.currents(MEASURE_CODE)
    currents = {"up": -up - p.leak, "dn": dn - p.leak}

    _, _, g = filter_coefficients(p)
    vc = p.v_lock - p.v_rest
    rest = np.array([vc / g, vc, 0.0])

    sums = {"up": 0.0, "dn": 0.0}
    run = Transient(p, rest)
    for direction in WINDOW_ORDER:
        run.advance(currents[direction], (FORCE_WAIT - COUNT_LEAD) * p.period)
        start = run.x[2]
        run.advance(currents[direction], FORCE_CYCLES * p.period)
        sums[direction] += BURSTS * (FORCE_CYCLES + (run.x[2] - start) / p.N)
        run.advance(currents[direction], COUNT_LEAD * p.period)

    if not (math.isfinite(sums["up"]) and math.isfinite(sums["dn"])):
        raise ValueError("forced counts are not finite")
    return sums["up"], sums["dn"]


def pump_difference(p, legs):
    """D = sum_up - sum_dn of the pump measurement, see forced_sums."""
    sum_up, sum_dn = forced_sums(p, legs)
    return sum_up - sum_dn


def measured_code(difference, target):
    """Trim code round(2 MEASURE_CODE T / D), half up, 0 held at 1 and 64
    to WEAK_CODE held at 63.

    A D of 0 or less fails, as the logic then sets pump_fail, and so does a
    code above WEAK_CODE, a pump too weak for T.
    """
    target = _whole("target", target)
    if not 0 < target < 2 ** TARGET_BITS:
        raise ValueError(f"T = {target} does not fit the {TARGET_BITS}-bit TARGET register")
    if isinstance(difference, bool) or not math.isfinite(difference):
        raise ValueError(f"count difference {difference} is not a number")
    if difference <= 0:
        raise ValueError(f"count difference {difference:.2f}: the pump moves no frequency")
    code = math.floor(2 * MEASURE_CODE * target / difference + 0.5)
    if code > WEAK_CODE:
        raise ValueError(f"code {code} from T {target} and D {difference:.2f} "
                         f"is over {WEAK_CODE}: pump too weak")
    return min(max(code, TRIM_MIN), TRIM_MAX)


def pump_measurement(p, legs, target):
    """The logic's pump measurement at p.N on the band p.curve."""
    sum_up, sum_dn = forced_sums(p, legs)
    return Measurement(sum_up, sum_dn, measured_code(sum_up - sum_dn, target))


def measured_gain(code, count_ref, count_high, N):
    """K_m = round(8 c dC / N) that a re-search keeps, dC of the measured band."""
    difference = _whole("count_high", count_high) - _whole("count_ref", count_ref)
    if difference <= 0:
        raise ValueError(f"count difference {difference}: band unusable")
    return rounded_quotient((_whole("code", code) << GAIN_POINT) * difference, _whole("N", N))


def research_trim(gain, N, count_ref, count_high):
    """Trim of a re-search after an N write, round(K_m N / (8 dC)) in 1 to 63
    with dC of the new band."""
    difference = _whole("count_high", count_high) - _whole("count_ref", count_ref)
    if difference <= 0:
        raise ValueError(f"count difference {difference}: band unusable")
    code = rounded_quotient(_whole("gain", gain) * _whole("N", N), difference << GAIN_POINT)
    return min(max(code, TRIM_MIN), TRIM_MAX)
