#!/usr/bin/env python3
# ============================================================================
# loop_seeds.py  Calibrated loop under threshold offsets
# ============================================================================

import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fits                      # noqa: E402
from model import logic                     # noqa: E402
from model import loop_model as lm          # noqa: E402
from model import mismatch                  # noqa: E402
from model import pll_params                # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

SEEDS       = tuple(range(301, 331))
NOMINAL     = 0             # block of each deck without offsets
N_CHANNELS  = (14, 16, 18)
LIMITS      = ROOT / "signoff" / "kobringspine.limits.toml"
VALUES      = "values.txt"

# Offsets are drawn cell by cell in this order, each cell from its own
# stream seeded by (seed, position), over its transistors in sorted
# flattened-name order. A device added to one cell then leaves the other
# cells' offsets as they were.
OFFSET_CELLS = (("xbias", "kbs_bias"), ("xcp", "kbs_cp"),
                ("xlf", "kbs_lf"), ("xring", "kbs_ring"))

PRESET_TEST_A  = 20e-6      # forced into the virtual ground with C1 shorted
OPEN_SPAN_V    = 3e-3       # open-loop input sweep either side of the rest level
OPEN_STEP_V    = 20e-6
ROUT_STEP_V    = 0.02       # out moved either way for the output resistance
ROUT_CODE      = 26
SAMPLED_POINTS = 2001       # grid of the sampled loop's gain, as the model's own

# From its differential kick the ring's period is within 0.1% of its final
# value from the second rising edge of ph0 on, and a seed's ratio to the
# nominal run within 0.02%, so one period is measured.
RING_STEP_S    = 2e-12      # as the ring bench, so trap's error cancels in the ratio
RING_STOP_S    = 0.9e-9
RING_FIRST     = 2
RING_LAST      = 3


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def library(corner):
    """Leaves from the netlist and the ring's parent cell."""
    text = corner.netlist.read_text() + "\n" + (ROOT / "cells" / "kbs_ring.sp").read_text()
    return mismatch.subcircuits(text)


def cell_devices(found):
    """Sorted flattened transistor names of each offset cell."""
    devices = {}
    for instance, cell in OFFSET_CELLS:
        named = mismatch.transistors([f"{instance} {cell}"], found)
        names = sorted(name for name, _, _ in named)
        if not names:
            raise SimulationError(f"{cell} holds no transistor")
        other = [name for name, model, _ in named if model not in mismatch.OFFSET_MODELS]
        if other:
            raise SimulationError(f"{other[0]} is not of a model that delvtrand was checked on")
        devices[instance] = names
    return devices


def seed_offsets(devices, seed):
    """Offset of every device for one seed, zero for the nominal block."""
    offsets = {}
    for position, (instance, _) in enumerate(OFFSET_CELLS):
        names = devices[instance]
        if seed == NOMINAL:
            values = np.zeros(len(names))
        else:
            values = np.random.default_rng([seed, position]).normal(
                0.0, mismatch.SIGMA_V, len(names))
        offsets.update(zip(names, values))
    return offsets


def alter_lines(offsets, instances):
    return [f"alter {name} delvtrand = {value:.7e}" for name, value in offsets.items()
            if name.split(".")[1] in instances]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def step(name, analysis, prints):
    """One analysis whose values land under a step name. Every plot is
    destroyed first, so a failed analysis prints nothing instead of the last
    seed's values."""
    return ["destroy all", analysis, f"echo step {name} >> {VALUES}",
            f"print {' '.join(prints)} >> {VALUES}"]


# Every first point of these decks ends in gmin stepping, so the plain
# Newton attempt before it is skipped. That saves a tenth of their time.
SKIP_NEWTON = ".option noopiter"


def deck(corner, title, netlist, blocks, options=""):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'cells' / 'kbs_ring.sp'}",
        options,
        netlist,
        ".control",
        "set noaskquit",
        *blocks,
        ".endc",
        ".end",
    ]) + "\n"


FILTER_NETLIST = """
Vdd    vdd   0 {vdd}
Vpre   preset 0 {vdd}
Vvsel  vsel  0 0
Xbias  vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xlf    vdd 0 in vctrl vref preset vsel vdd vbn vbp kbs_lf
Iin    0 in  dc 0
Rdrive in drive 1e12
Vdrive drive 0 dc {vdd/2} ac 1
"""


def filter_block(seed, offsets, vdd):
    """Preset on, so the OTA follows through R1 and the switch: its rest level
    and the switch's drop with a current forced either way. Then preset off
    with the input driven near that rest level, for the open-loop gain at
    vdd/2."""
    lines = alter_lines(offsets, ("xbias", "xlf"))
    lines += [f"echo begin seed {seed} >> {VALUES}",
              f"alter vpre dc = {vdd:g}", "alter rdrive resistance = 1e12",
              "destroy all",
              f"dc iin {-PRESET_TEST_A:.6e} {PRESET_TEST_A:.6e} {PRESET_TEST_A:.6e}",
              "let rest_v = v(vctrl)[1]",
              "let vref_v = v(vref)[1]",
              "let vhigh_v = v(xlf.vhigh)[1]",
              "let drop = v(in) - v(xlf.mid)",
              f"let r_preset_ohm = (drop[2] - drop[0])/{2 * PRESET_TEST_A:.6e}",
              f"echo step preset >> {VALUES}",
              *[f"print {name} >> {VALUES}" for name in ("rest_v", "vref_v", "vhigh_v",
                                                         "r_preset_ohm")],
              f"let bound = rest_v - {OPEN_SPAN_V:g}",
              "set low = \"$&bound\"",
              f"let bound = rest_v + {OPEN_SPAN_V:g}",
              "set high = \"$&bound\"",
              "alter vpre dc = 0", "alter rdrive resistance = 1e-3",
              "destroy all",
              f"dc vdrive $low $high {OPEN_STEP_V:g}",
              f"meas dc vin_mid when v(vctrl) = {vdd / 2:.6f}",
              f"echo step sweep >> {VALUES}", f"print vin_mid >> {VALUES}",
              "set vin_mid = \"$&vin_mid\"",
              "alter vdrive dc = $vin_mid"]
    lines += step("open", "ac lin 1 1 1", ["vdb(vctrl)"])
    lines += [f"echo end seed {seed} >> {VALUES}"]
    return lines


PUMP_NETLIST = """
Vdd    vdd   0 {vdd}
Ven    en    0 {vdd}
Vout   out   0 {vdd/2}
Vref   vref  0 {vdd/2}
Vup    up    0 0
Vupb   upb   0 {vdd}
Vdn    dn    0 0
Vdnb   dnb   0 {vdd}
Vt0    trim0 0 0
Vt1    trim1 0 0
Vt2    trim2 0 0
Vt3    trim3 0 0
Vt4    trim4 0 0
Vt5    trim5 0 0
Xbias  vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xcp    vdd 0 en up upb dn dnb out vref trim0 trim1 trim2 trim3 trim4 trim5
+      vbn vbp vbnc vbpc kbs_cp
"""

# Each leg's current flows through its own cascode. Read with every leg on,
# a leg comes within 1.3% of the same leg alone, the 1 uA leg reading low.
UP_LEG = "@n.xcp.nmnk{bit}[ids]"
DN_LEG = "@n.xcp.nmpk{bit}[ids]"


def pump_saves():
    legs = [form.format(bit=bit) for form in (UP_LEG, DN_LEG) for bit in range(lm.TRIM_BITS)]
    return "save all " + " ".join(legs)


def pump_block(seed, offsets, vdd, vref, vrest):
    """Every leg on, up and dn together, with out swept across the seed's own
    virtual ground: each leg's current there and its output conductance.
    Then the leak of the idle pump at the top code."""
    def drive(up, dn):
        return [f"alter vup dc = {vdd if up else 0:g}", f"alter vupb dc = {0 if up else vdd:g}",
                f"alter vdn dc = {vdd if dn else 0:g}", f"alter vdnb dc = {0 if dn else vdd:g}"]

    lines = alter_lines(offsets, ("xbias", "xcp"))
    lines += [f"echo begin seed {seed} >> {VALUES}", f"alter vref dc = {vref:.6f}"]
    lines += [f"alter vt{bit} dc = {vdd:g}" for bit in range(lm.TRIM_BITS)]
    lines += drive(True, True)
    lines += ["destroy all",
              f"dc vout {vrest - ROUT_STEP_V:.6f} {vrest + ROUT_STEP_V:.6f} {ROUT_STEP_V:g}"]
    # A device current can be read without a plot, so the sweep's own
    # length goes with the legs to show that the sweep ran.
    lines += ["let points = length(v(out))"]
    names = ["points"]
    for side, form in (("up", UP_LEG), ("dn", DN_LEG)):
        for bit in range(lm.TRIM_BITS):
            lines += [f"let leg = {form.format(bit=bit)}",
                      f"let {side}{bit}_a = abs(leg[1])",
                      f"let {side}{bit}_s = abs(leg[2] - leg[0])/{2 * ROUT_STEP_V:g}"]
            names += [f"{side}{bit}_a", f"{side}{bit}_s"]
    lines += [f"echo step legs >> {VALUES}"]
    lines += [f"print {name} >> {VALUES}" for name in names]
    lines += [f"alter vout dc = {vrest:.6f}"] + drive(False, False)
    lines += step("leak", "op", ["i(vout)"])
    lines += [f"echo end seed {seed} >> {VALUES}"]
    return lines


RING_NETLIST = """
Vvdd   vdd   0 {vdd}
Vctrl  vctrl 0 {vdd/2}
Vb0    b0    0 0
Vb1    b1    0 0
Vb2    b2    0 0
Xring  vdd 0 vctrl b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk kbs_ring
.ic v(xring.r1p)={vdd} v(xring.r1n)=0 v(xring.r2p)={vdd} v(xring.r2n)=0
+   v(xring.r3p)=0 v(xring.r3n)={vdd} v(xring.r4p)=0 v(xring.r4n)={vdd}
"""


def ring_block(seed, offsets, vdd):
    """One short run from a differential kick, its frequency over the last
    ring cycles."""
    half = vdd / 2
    cycles = RING_LAST - RING_FIRST
    lines = alter_lines(offsets, ("xring",))
    lines += [f"echo begin seed {seed} >> {VALUES}", "destroy all",
              f"tran {RING_STEP_S:.3e} {RING_STOP_S:.3e} 0 {RING_STEP_S:.3e} uic",
              f"meas tran ring_first when v(ph0) = {half:.6f} rise = {RING_FIRST}",
              f"meas tran ring_last when v(ph0) = {half:.6f} rise = {RING_LAST}",
              f"let ring_hz = {cycles}/(ring_last - ring_first)",
              f"echo step ring >> {VALUES}", f"print ring_hz >> {VALUES}",
              f"echo end seed {seed} >> {VALUES}"]
    return lines


def ring_netlist(band, vctrl):
    text = RING_NETLIST.replace("Vctrl  vctrl 0 {vdd/2}", f"Vctrl  vctrl 0 {vctrl:.6f}")
    for bit in range(3):
        text = text.replace(f"Vb{bit}    b{bit}    0 0",
                            f"Vb{bit}    b{bit}    0 {{{(band >> bit) & 1}*vdd}}")
    return text


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

BEGIN = re.compile(r"^begin seed (\d+)\s*$")
END   = re.compile(r"^end seed (\d+)\s*$")
STEP  = re.compile(r"^step (\w+)\s*$")
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_.()]*)\s*=\s*(\S+)\s*$")


def parse_values(text, seeds):
    """{seed: {step: {name: value}}} from a values file.

    A step whose analysis failed printed nothing and is left out, so the seed
    lacks it. A line outside a block, a value outside a step, a garbled
    number, a repeated seed or a seed with no block fails.
    """
    found, seed, steps, current = {}, None, {}, None
    for line in text.splitlines():
        if not line.strip():
            continue
        begin, end, named = BEGIN.match(line), END.match(line), STEP.match(line)
        if begin:
            if seed is not None:
                raise ValueError(f"seed {begin.group(1)} opens inside seed {seed}")
            seed, steps, current = int(begin.group(1)), {}, None
        elif end:
            if seed is None or int(end.group(1)) != seed:
                raise ValueError(f"end of seed {end.group(1)} without its begin")
            if seed in found:
                raise ValueError(f"seed {seed} printed twice")
            found[seed] = {name: values for name, values in steps.items() if values}
            seed = None
        elif seed is None:
            raise ValueError(f"outside any seed: {line.strip()}")
        elif named:
            current = named.group(1)
            if current in steps:
                raise ValueError(f"seed {seed} repeats step {current}")
            steps[current] = {}
        else:
            match = VALUE.match(line.lower())
            if not match or current is None:
                raise ValueError(f"seed {seed}: {line.strip()}")
            number = float(match.group(2))
            if not math.isfinite(number):
                raise ValueError(f"seed {seed}: {line.strip()}")
            steps[current][match.group(1)] = number
    if seed is not None:
        raise ValueError(f"seed {seed} has no end")
    missing = [s for s in seeds if s not in found]
    if missing:
        raise ValueError("no block for seed " + ", ".join(str(s) for s in missing))
    return found


def need(steps, names):
    """Values of the named (step, vector) pairs, or None where any is missing."""
    values = []
    for step_name, vector in names:
        if vector not in steps.get(step_name, {}):
            return None
        values.append(steps[step_name][vector])
    return values


# ----------------------------------------------------------------------------
# Block figures of one seed
# ----------------------------------------------------------------------------

def filter_figures(steps):
    """OTA rest offset, references, preset switch and open-loop gain, or None."""
    values = need(steps, [("preset", "rest_v"), ("preset", "vref_v"), ("preset", "vhigh_v"),
                          ("preset", "r_preset_ohm"), ("sweep", "vin_mid"),
                          ("open", "vdb(vctrl)")])
    if values is None:
        return None
    # the gain is read only where the sweep found its input level, since a
    # failed search would leave the drive where the last seed put it
    rest, vref, vhigh, r_preset, _, gain_db = values
    return {"vref": vref, "vhigh": vhigh, "ota_offset": rest - vref, "r_preset": r_preset,
            "gain_db": gain_db, "a0": 10 ** (gain_db / 20)}


def pump_figures(steps):
    """Legs in A (up sinking from out, dn sourcing into it), the output
    resistance of the smaller side at ROUT_CODE, and the leak, or None."""
    bits = range(lm.TRIM_BITS)
    names = [("legs", f"{side}{bit}_{kind}") for kind in ("a", "s")
             for side in ("up", "dn") for bit in bits]
    values = need(steps, names + [("leak", "i(vout)"), ("legs", "points")])
    if values is None or values.pop() != 3:
        return None
    count = lm.TRIM_BITS
    up, dn = values[:count], values[count:2 * count]
    slopes = values[2 * count:4 * count]
    used = [bit for bit in bits if ROUT_CODE >> bit & 1]
    conductance = max(sum(slopes[bit] for bit in used),
                      sum(slopes[count + bit] for bit in used))
    weights = sum(2 ** bit for bit in bits)
    # i(vout) is positive into the source's plus node, so a sinking leak reads negative
    return {"up": up, "dn": dn, "rout": 1 / conductance if conductance > 0 else math.inf,
            "leak": -values[-1], "i_unit": (sum(up) + sum(dn)) / (2 * weights)}


def ring_ratio(steps, nominal_hz):
    values = need(steps, [("ring", "ring_hz")])
    if values is None or not values[0] > 0:
        return None
    return values[0] / nominal_hz


def scaled_curves(curves, ratio):
    """The nominal fits with frequency scaled by the seed's ratio. One short
    run at one band and control voltage gives the ratio, so a change of the
    curves' shape under offsets is not seen."""
    return {band: lm.TanhCurve(curve.f0 * ratio, curve.df * ratio, curve.v0, curve.vs)
            for band, curve in curves.items()}


# ----------------------------------------------------------------------------
# Loop figures of one seed
# ----------------------------------------------------------------------------

@dataclass
class SeedResult:
    seed: int
    failure: str = ""                           # why the seed has no calibrated loop
    blocks: str = ""                            # block figures, for its line
    loops: dict = field(default_factory=dict)   # N -> {figure: value or None}

    @property
    def cal_fail(self):
        return bool(self.failure)


LOOP_FIGURES = ("band", "trim", "bandwidth_mhz", "peaking_db", "floquet",
                "offset_ps", "spur_dbc", "vlock_v")


def sampled_edge_mhz(f_hz, gain):
    """Lowest frequency where |H| falls through -3 dB, interpolated in the
    grid, in MHz; None where it never does."""
    below = np.flatnonzero(np.asarray(gain) < 2 ** -0.5)
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    share = (gain[k - 1] - 2 ** -0.5) / (gain[k - 1] - gain[k])
    return float(f_hz[k - 1] + share * (f_hz[k] - f_hz[k - 1])) / 1e6


def sampled_peak_db(gain):
    return max(0.0, float(20 * np.log10(np.max(gain))))


def loop_figures(params):
    """Model figures of one calibrated loop; a figure the model can't give is None.

    Bandwidth and peaking are those of the sampled loop, linearised about
    its locked cycle. The continuous-time transfer takes the up current
    alone, while under offsets up and dn differ by up to half, and the side
    whose pulse widens with a phase step sets the gain.
    """
    found = dict.fromkeys(("bandwidth_mhz", "peaking_db"))
    try:
        f_hz = np.linspace(1e3, 0.5 * params.fref, SAMPLED_POINTS)
        gain = lm.sampled_gain(params, f_hz)
        found["bandwidth_mhz"] = sampled_edge_mhz(f_hz, gain)
        found["peaking_db"] = sampled_peak_db(gain)
    except (ValueError, RuntimeError, np.linalg.LinAlgError):
        pass
    for name, function in (("floquet", lm.floquet_trimmed), ("offset_ps", lm.static_offset_ps),
                           ("spur_dbc", lm.reference_spur_dbc)):
        try:
            value = float(function(params))
        except (ValueError, RuntimeError, np.linalg.LinAlgError):
            value = None
        found[name] = value
    try:
        found["vlock_v"] = float(params.v_lock)
    except ValueError:
        found["vlock_v"] = None
    return found


def seed_blocks(nominal, ratio, ota, pump):
    return replace(nominal, curves=scaled_curves(nominal.curves, ratio), A0=ota["a0"],
                   Rout=pump["rout"], i_unit=pump["i_unit"], vref=ota["vref"],
                   vhigh=ota["vhigh"], legs=lm.PumpLegs(tuple(pump["up"]), tuple(pump["dn"])),
                   r_preset=ota["r_preset"])


def write_params(path, corner, blocks, ota, pump):
    values = fits.filter_values(corner)
    defaults = lm.LoopParameters()
    pll_params.write(path, blocks.curves, fref=lm.FREF_HZ, vdd=corner.vdd, vref=blocks.vref,
                     vhigh=blocks.vhigh, i_unit=blocks.i_unit, r1=values["r1"],
                     c1=values["c1"], r3=values["r3"], c3=values["c3"], a0=blocks.A0,
                     rout=blocks.Rout, t_reset=defaults.t_reset, dn_ratio=defaults.dn_ratio,
                     up_legs=blocks.pump.up, dn_legs=blocks.pump.dn, leak_a=pump["leak"],
                     ota_offset_v=ota["ota_offset"], r_preset=blocks.r_preset)


def block_text(ratio, ota, pump):
    up, dn = lm.PumpLegs(tuple(pump["up"]), tuple(pump["dn"])).currents(ROUT_CODE)
    return (f"ring x{ratio:.4f}, offset {ota['ota_offset'] * 1e3:+.1f} mV,"
            f" gain {ota['gain_db']:.1f} dB, switch {ota['r_preset']:.0f} ohm,"
            f" code {ROUT_CODE} up {up * 1e6:.2f} dn {dn * 1e6:.2f} uA,"
            f" leak {pump['leak'] * 1e9:+.2f} nA")


def calibrate(corner, binary, seed, blocks, ota, pump, folder):
    """Codes of the logic's corner case around the behavioural PLL with this
    seed's parameters; (codes, failure text). Any failed check of the case
    (no lock, cal_fail, vctrl outside the usable range, a trim off the
    logic's own rule) counts as a failed calibration."""
    params = folder / f"seed{seed}.txt"
    write_params(params, corner, blocks, ota, pump)
    try:
        checks, failed, codes = logic.run_case(binary, "corner", params, folder)
    except logic.LogicError as error:
        return {}, str(error)
    if failed:
        log = (folder / f"corner.{params.stem}.1.log").read_text(errors="replace")
        first = next((line.split(": ", 2)[-1] for line in log.splitlines()
                      if line.startswith("check failed:")), "")
        return codes, f"{failed} of {checks} checks failed ({first})"
    return codes, ""


def model_seed(corner, blocks, ota, pump, codes):
    loops = {}
    for N in N_CHANNELS:
        try:
            band, trim = fits.logic_code(codes, N)
        except SimulationError:
            loops[N] = {name: None for name in LOOP_FIGURES}
            continue
        params = replace(fits.parameters_for(corner, blocks, N, band, trim),
                         leak=pump["leak"], ota_offset=ota["ota_offset"])
        loops[N] = {"band": band, "trim": trim, **loop_figures(params)}
    return loops


# ----------------------------------------------------------------------------
# Figures over the seeds
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """(low, high) of the bandwidth, peaking and trimmed Floquet rows."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for figure, name in (("bandwidth_mhz", "bandwidth"), ("peaking_db", "peaking"),
                         ("floquet", "floquet_trimmed")):
        if name not in rows:
            raise ValueError(f"no row {name} in {Path(path).name}")
        found[figure] = (rows[name].get("min", -math.inf), rows[name].get("max", math.inf))
    return found


def checked_results(results, seeds):
    """Results by seed; a seed missing, repeated or with a garbled figure fails."""
    by_seed = {}
    for result in results:
        if result.seed in by_seed:
            raise ValueError(f"seed {result.seed} has two results")
        if result.seed not in seeds:
            raise ValueError(f"seed {result.seed} is not one of the run's seeds")
        by_seed[result.seed] = result
    missing = [seed for seed in seeds if seed not in by_seed]
    if missing:
        raise ValueError("no result for seed " + ", ".join(map(str, missing)))
    for result in by_seed.values():
        if result.cal_fail:
            continue
        for N in N_CHANNELS:
            loop = result.loops.get(N)
            if loop is None or set(loop) != set(LOOP_FIGURES):
                raise ValueError(f"seed {result.seed} lacks its loop at N = {N}")
            for name, value in loop.items():
                if value is not None and (isinstance(value, bool) or
                                          not isinstance(value, (int, float)) or
                                          not math.isfinite(value)):
                    raise ValueError(f"seed {result.seed} N = {N}: {name} is {value!r}")
    return by_seed


def inside(value, limits):
    low, high = limits
    return value is not None and low <= value <= high


def pick(entries, key):
    """(value, seed, N) of the entry with the largest key, the first on a tie."""
    best = None
    for entry in entries:
        if best is None or key(entry) > key(best):
            best = entry
    return best


def summary(results, seeds, limits):
    """Counts of seeds inside each row at each N, and the worst seeds."""
    by_seed = checked_results(results, seeds)
    figures = {"seeds_total": len(seeds),
               "seeds_cal_fail": sum(result.cal_fail for result in by_seed.values())}
    good = [by_seed[seed] for seed in seeds if not by_seed[seed].cal_fail]
    for name, figure in (("bandwidth", "bandwidth_mhz"), ("peaking", "peaking_db"),
                         ("floquet", "floquet")):
        for N in N_CHANNELS:
            figures[f"seeds_{name}_ok_n{N}"] = sum(
                inside(result.loops[N][figure], limits[figure]) for result in good)

    def entries(figure):
        return [(result.loops[N][figure], result.seed, N) for result in good
                for N in N_CHANNELS if result.loops[N][figure] is not None]

    # name stem, unit suffix, loop figure, larger key is worse
    worst = (("bandwidth_min", "_mhz", "bandwidth_mhz", lambda entry: -entry[0]),
             ("bandwidth_max", "_mhz", "bandwidth_mhz", lambda entry: entry[0]),
             ("peaking_max", "_db", "peaking_db", lambda entry: entry[0]),
             ("floquet_max", "", "floquet", lambda entry: entry[0]),
             ("static_offset_max", "_ps", "offset_ps", lambda entry: abs(entry[0])),
             ("spur_max", "_dbc", "spur_dbc", lambda entry: entry[0]),
             ("trim_min", "", "trim", lambda entry: -entry[0]),
             ("trim_max", "", "trim", lambda entry: entry[0]),
             ("vlock_min", "_v", "vlock_v", lambda entry: -entry[0]),
             ("vlock_max", "_v", "vlock_v", lambda entry: entry[0]))
    for stem, unit, figure, key in worst:
        found = pick(entries(figure), key)
        if found is None:
            continue
        value, seed, N = found
        figures[f"seeds_{stem}{unit}"] = value
        figures[f"seeds_{stem}_seed"] = seed
        figures[f"seeds_{stem}_n"] = N
    return figures


def seed_line(result, limits):
    """One line of a seed: its blocks, codes and loop figures, and its misses."""
    text = f"seed {result.seed}: {result.blocks}" if result.blocks else f"seed {result.seed}:"
    if result.cal_fail:
        text += f"; calibration failed: {result.failure}"
    misses = []
    for N in N_CHANNELS:
        loop = result.loops.get(N)
        if not loop or loop["band"] is None:
            continue
        parts = [f"band {loop['band']} trim {loop['trim']}"]
        for figure, form in (("bandwidth_mhz", "{:.2f} MHz"), ("peaking_db", "{:.2f} dB"),
                             ("floquet", "floquet {:.4f}"), ("offset_ps", "{:+.1f} ps"),
                             ("spur_dbc", "spur {:.1f} dBc"), ("vlock_v", "vctrl {:.3f} V")):
            value = loop[figure]
            parts.append(form.format(value) if value is not None else f"{figure} none")
            if figure in limits and not inside(value, limits[figure]):
                misses.append(f"{figure.split('_')[0]} n{N}")
        text += f"; N {N}: " + ", ".join(parts)
    if misses:
        text += "; misses " + ", ".join(misses)
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

DECK_ERRORS = ("no such device", "Error on line", "unknown subckt", "unknown parameter")


class Runs:
    """ngspice runs, at most two at once, with the CPU time of each."""

    def __init__(self):
        self.running = {}
        self.cpu = {}

    def start(self, name, text, folder):
        if len(self.running) >= 2:
            raise RuntimeError("two runs are going already")
        (Path(folder) / VALUES).unlink(missing_ok=True)
        self.running[name] = spice.start(text, folder)

    def finish(self, name):
        """Log text of a run. Its child CPU time is the change across its own
        wait, since no other child is reaped meanwhile."""
        process, log, folder = self.running.pop(name)
        before = spice.child_cpu_s()
        code = process.wait()
        log.close()
        self.cpu[name] = spice.child_cpu_s() - before
        text = (folder / "run.log").read_text(errors="replace")
        if code != 0:
            raise SimulationError(f"{folder}: ngspice exited with {code}")
        for bad in DECK_ERRORS:
            for line in text.splitlines():
                if bad in line:
                    raise SimulationError(f"{folder}: {line.strip()}")
        return text

    def values(self, name, folder, keys):
        self.finish(name)
        path = Path(folder) / VALUES
        if not path.exists():
            raise SimulationError(f"{folder}: no {VALUES} written")
        try:
            return parse_values(path.read_text(errors="replace"), keys)
        except ValueError as error:
            raise SimulationError(f"{folder}: {error}") from error


def nominal_or_fail(name, figures):
    if figures is None:
        raise SimulationError(f"the {name} deck gave no figures without offsets")
    return figures


def run(corner, folder, seeds=SEEDS):
    folder = Path(folder)
    keys = (NOMINAL,) + tuple(seeds)
    devices = cell_devices(library(corner))
    offsets = {key: seed_offsets(devices, key) for key in keys}
    runs = Runs()

    # nominal ring curves beside the filter seeds, then the pump seeds on
    # each seed's own virtual ground
    runs.start("ring_nominal", spice.assemble(corner, ROOT / "benches" / "ring.sp"),
               folder / "ring_nominal")
    text = deck(corner, "kbs_lf and kbs_bias under offsets", FILTER_NETLIST,
                [line for key in keys for line in filter_block(key, offsets[key], corner.vdd)],
                SKIP_NEWTON)
    runs.start("filter", text, folder / "filter")
    found = runs.values("filter", folder / "filter", keys)
    ota = {key: filter_figures(found[key]) for key in keys}
    nominal_ota = nominal_or_fail("filter", ota[NOMINAL])

    blocks = []
    for key in keys:
        rest = ota[key] or nominal_ota
        blocks += pump_block(key, offsets[key], corner.vdd, rest["vref"],
                             rest["vref"] + rest["ota_offset"])
    runs.start("pump", deck(corner, "kbs_cp and kbs_bias under offsets", PUMP_NETLIST,
                            [pump_saves()] + blocks, SKIP_NEWTON), folder / "pump")

    ring_text = runs.finish("ring_nominal")
    nominal = replace(fits.read_blocks({"ring": fits.block_figures(ring_text)}),
                      vref=nominal_ota["vref"], vhigh=nominal_ota["vhigh"])
    band = fits.choose_band(fits.gain_table(nominal), fits.LOOP_N)
    print(f"note: ring seeds at band {band} with vctrl at {nominal.vref:.4f} V")
    text = deck(corner, "kbs_ring under offsets", ring_netlist(band, nominal.vref),
                [line for key in keys for line in ring_block(key, offsets[key], corner.vdd)],
                ".option method=trap")
    runs.start("ring", text, folder / "ring")

    found = runs.values("pump", folder / "pump", keys)
    pump = {key: pump_figures(found[key]) for key in keys}
    nominal_or_fail("pump", pump[NOMINAL])
    found = runs.values("ring", folder / "ring", keys)
    nominal_hz = nominal_or_fail("ring", need(found[NOMINAL], [("ring", "ring_hz")]))[0]
    ratios = {key: ring_ratio(found[key], nominal_hz) for key in keys}
    for name, cpu in runs.cpu.items():
        print(f"cpu_{name}_s = {cpu:.1f}")

    # the logic's calibration and the model, seed by seed
    started = time.process_time() + spice.child_cpu_s()
    binary = logic.build_bench()
    print(f"cpu_logic_build_s = {time.process_time() + spice.child_cpu_s() - started:.1f}")
    logic_cpu = model_cpu = 0.0
    folder_logic = folder / "logic"
    folder_logic.mkdir(parents=True, exist_ok=True)
    results = []
    for key in keys:
        result = SeedResult(key)
        lacking = [name for name, value in (("filter", ota[key]), ("pump", pump[key]),
                                            ("ring", ratios[key])) if value is None]
        if lacking:
            result.failure = "no " + " or ".join(lacking) + " figures"
            results.append(result)
            continue
        try:
            seed_set = seed_blocks(nominal, ratios[key], ota[key], pump[key])
        except ValueError as error:
            result.failure = str(error)
            results.append(result)
            continue
        result.blocks = block_text(ratios[key], ota[key], pump[key])
        mark = time.process_time() + spice.child_cpu_s()
        codes, result.failure = calibrate(corner, binary, key, seed_set, ota[key], pump[key],
                                          folder_logic)
        now = time.process_time() + spice.child_cpu_s()
        logic_cpu += now - mark
        if not result.failure:
            result.loops = model_seed(corner, seed_set, ota[key], pump[key], codes)
        model_cpu += time.process_time() + spice.child_cpu_s() - now
        results.append(result)
    print(f"cpu_logic_s = {logic_cpu:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")

    limits = read_limits()
    nominal_result = results[0]
    if nominal_result.cal_fail:
        raise SimulationError(f"no calibrated loop without offsets: {nominal_result.failure}")
    print(seed_line(nominal_result, limits).replace(f"seed {NOMINAL}:", "nominal:", 1))
    for result in results[1:]:
        print(seed_line(result, limits))
    figures = summary(results[1:], tuple(seeds), limits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figures


def main():
    started = time.process_time()
    try:
        corner = spice.Corner.from_environment()
        if corner.process != "tt":
            raise SimulationError(f"the seed run is made at tt only, not at {corner.name}")
        print(f"note: schematic; one {mismatch.SIGMA_V * 1e3:g} mV sigma delvtrand offset on every"
              f" transistor of kbs_bias, kbs_cp, kbs_lf and kbs_ring, {len(SEEDS)} fixed seeds;"
              " ring curves are the nominal fits scaled by each seed's frequency ratio")
        run(corner, corner.folder / "seeds", SEEDS)
    except (SimulationError, ValueError, OSError, logic.LogicError) as error:
        print(f"seed run failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
