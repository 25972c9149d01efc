"""CREBS closed-loop bench."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

import spice
from spice import measure

DECK = spice.ROOT / "benches" / "decks" / "loop.sp"
FITTED_DECK = spice.ROOT / "benches" / "decks" / "loop_a.sp"
PRESET_DECK = spice.ROOT / "benches" / "decks" / "loop_preset.sp"
MODEL_DECK = spice.ROOT / "benches" / "behavioural" / "loop.sp"
STAND_INS = spice.ROOT / "benches" / "behavioural"
RINGDIV = STAND_INS / "crebs_ringdiv_model.sp"
GUARD = STAND_INS / "crebs_step_guard.va"
TOP = spice.ROOT / "circuits" / "crebs_top.sp"
PLOT = spice.ROOT / "doc" / "plots" / "lock_transient.png"
CELLS = ["crebs_bias", "crebs_vco", "crebs_buf", "crebs_presc", "crebs_pcnt", "crebs_wflop",
         "crebs_hold", "crebs_pfd", "crebs_cp", "crebs_lf"]
REPLACED = ("crebs_vco", "crebs_buf", "crebs_presc", "crebs_pcnt", "crebs_wflop")
FIT_PARTS = ("ring", "divider", "pump", "pfd")
WAVES = ["ref", "fdiv", "vtune", "out", "current", "vc1"]
FITTED_WAVES = ["ref", "fdiv", "vtune", "vc1", "freq"]

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 20
TARGET_HZ = DIVIDE * REFERENCE_HZ
CROSSOVER_HZ = 8e6
STEP = 0.25e-9
BAND = 10e-12
HOLD = 20
UNIT = 1.25e-6
RESISTOR, C1, C2 = 6.3e3, 16e-12, 0.63e-12
LOCKED_TOLERANCE = 1e-3

STOP = 340e-9
CAP_WHOLE = 4e-12
CAP_A = 50e-12
FINE_A = 2e-12
SETTLE_A = 4e-12
CAP_CHECK = 2e-12
CAP_B = 4e-12
CYCLES_B = 10
MODEL_CYCLES = 80
AGREEMENT_CYCLES = 60
CHARGE_THRESHOLD = 20e-12
CHARGE_TOLERANCE = 0.30
# Judge every settled cycle, since charge_offset needs a positive threshold and settled errors lie far
# inside run B's 20 ps.
SETTLED_THRESHOLD = 1e-15
TABLE_SPAN = 0.1
TABLE_STEP = 2e-3
TABLE_LEAST = 0.05


class LoopError(RuntimeError):
    pass


def filter_impedance(frequency, rscale=1.0, cscale=1.0):
    """Impedance of crebs_lf seen from vtune at a frequency in Hz."""
    s = 2j * math.pi * frequency
    resistor, c1, c2 = RESISTOR * rscale, C1 * cscale, C2 * cscale
    return (1 + s * resistor * c1) / (s * (c1 + c2 + s * resistor * c1 * c2))


def pump_current(kvco, divide=DIVIDE, crossover=CROSSOVER_HZ, rscale=1.0, cscale=1.0):
    """Pump current that puts the open-loop unity gain at the crossover; kvco in Hz/V."""
    if kvco <= 0 or divide <= 0 or crossover <= 0:
        raise LoopError("oscillator gain, divide ratio and crossover must be positive")
    omega = 2 * math.pi * crossover
    return divide * omega / (kvco * abs(filter_impedance(crossover, rscale, cscale)))


def pump_code(current, vdd, rscale):
    """DAC code nearest a pump current, with the unit current of the corner's bias (vdd/R)."""
    unit = UNIT * (vdd / 0.70) / rscale
    code = int(round(current / unit))
    if not 1 <= code <= 63:
        raise LoopError(f"pump current {current * 1e6:.1f} uA needs code {code}, outside 1 to 63")
    return code


def bits(name, value, width):
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def step_timing(first_edge, ref_delay):
    """Reference source delay and detector release for a reference STEP late on the divider.

    first_edge is the first divider edge after the divider reset, ref_delay the time from the
    source's delay to the reference crossing. The clear is released half a nanosecond after the
    reference edge before the step, so the first comparison is the stepped one.
    """
    start = first_edge + STEP - ref_delay - PERIOD
    while start < 0.5e-9:
        start += PERIOD
    return {"tref": start, "tclr": start + 0.5e-9}


def cpu_seconds():
    """CPU time of this process and every finished child (ngspice runs and fits)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# Measurements

def step_errors(waves, vdd, step_time):
    """Reference edge times and phase errors from the stepped comparison on, one per reference cycle."""
    for key in ("time", "ref", "fdiv"):
        if key not in waves:
            raise measure.MeasureError(f"loop waveform has no {key}")
    time = waves["time"]
    reference = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    divided = measure.crossings(time, waves["fdiv"], vdd / 2, "rise")
    reference = reference[reference >= step_time - PERIOD / 4]
    if reference.size == 0 or divided.size == 0:
        raise measure.MeasureError(f"{reference.size} reference and {divided.size} divider edges after the step")
    times, errors = measure.phase_errors(reference, divided, PERIOD)
    if times.size != reference.size:
        raise measure.MeasureError(f"{reference.size - times.size} reference cycles without a divider edge: "
                                   "the loop slipped")
    return times, errors


def settle_figures(times, errors, step_time):
    """Settle time from the step and the end value of a long run."""
    if times.size < HOLD + 1:
        raise measure.MeasureError(f"{times.size} reference cycles after the step, {HOLD + 1} needed")
    settled = measure.settle_time(times, errors, BAND, HOLD)
    return {"settle": settled - step_time, "settled_at": settled, "first_error": errors[0],
            "final_error": errors[-HOLD:].mean(), "times": times, "errors": errors}


def lock_figures(waves, vdd, step_time, divide=DIVIDE):
    """Settle time, locked power, output frequency and phase errors from a whole loop run."""
    for key in ("time", "ref", "fdiv", "out", "current"):
        if key not in waves:
            raise measure.MeasureError(f"loop waveform has no {key}")
    times, errors = step_errors(waves, vdd, step_time)
    result = settle_figures(times, errors, step_time)
    time = waves["time"]
    fout = measure.frequency(time, waves["out"], vdd / 2, after=result["settled_at"])
    if abs(fout / (divide * REFERENCE_HZ) - 1) > LOCKED_TOLERANCE:
        raise measure.MeasureError(f"output at {fout / 1e9:.4f} GHz over the last stretch: not locked")
    supply = numpy.full_like(time, vdd)
    result["power"] = measure.mean_power(time, supply, -numpy.asarray(waves["current"]),
                                         result["settled_at"], time[-1])
    result["fout"] = fout
    return result


def fitted_figures(waves, vdd, step_time, target_hz=TARGET_HZ):
    """Settle time and phase errors of run A, whose stand-in prints its frequency in GHz as freq."""
    if "freq" not in waves:
        raise measure.MeasureError("loop waveform has no freq")
    times, errors = step_errors(waves, vdd, step_time)
    result = settle_figures(times, errors, step_time)
    time = waves["time"]
    mask = time >= result["settled_at"]
    if mask.sum() < 2:
        raise measure.MeasureError("no frequency samples over the last stretch")
    fout = numpy.trapezoid(waves["freq"][mask], time[mask]) / (time[mask][-1] - time[mask][0]) * 1e9
    if abs(fout / target_hz - 1) > LOCKED_TOLERANCE:
        raise measure.MeasureError(f"stand-in at {fout / 1e9:.4f} GHz over the last stretch: not locked")
    result["fout"] = fout
    return result


def charge_bounds(times):
    """Bounds of the reference periods centred on each cycle's reference edge."""
    return numpy.append(times - PERIOD / 2, times[-1] + PERIOD / 2)


def cycle_figures(waves, vdd, step_time, divide, c1, c2, up, down, cycles=CYCLES_B):
    """Run B's cycles from the step: phase errors, ring edges per divider period, pump charge, power.

    The charge of cycle k is counted over the reference period centred on its reference edge, so it
    holds the whole of that comparison's up and down pulses and nothing of the next.
    """
    for key in ("time", "ref", "fdiv", "out", "vtune", "vc1", "current"):
        if key not in waves:
            raise measure.MeasureError(f"loop waveform has no {key}")
    times, errors = step_errors(waves, vdd, step_time)
    if times.size < cycles:
        raise measure.MeasureError(f"{times.size} reference cycles after the step, {cycles} needed")
    times, errors = times[:cycles], errors[:cycles]
    time = waves["time"]

    # match the divider edges and the one that closes the last period
    divided = measure.crossings(time, waves["fdiv"], vdd / 2, "rise")
    matched = times + errors
    edges = [divided[numpy.argmin(numpy.abs(divided - when))] for when in matched]
    later = divided[divided > edges[-1] + PERIOD / 2]
    if later.size == 0:
        raise measure.MeasureError("the run ends before the divider period of the last cycle closes")
    edges.append(later[0])
    ring = measure.crossings(time, waves["out"], vdd / 2, "rise")
    counts = measure.edge_counts(ring, numpy.array(edges))

    bounds = charge_bounds(times)
    charges = measure.cycle_charges(time, waves["vtune"], waves["vc1"], bounds, c1, c2)
    failures = measure.charge_failures(errors, charges, up, down, CHARGE_THRESHOLD, CHARGE_TOLERANCE)
    deviation, worst = measure.charge_deviation(errors, charges, up, down, CHARGE_THRESHOLD)
    offset = measure.charge_offset(errors, charges, up, down, CHARGE_THRESHOLD)

    # Power is the mean over the ten cycles after the step, while the pump corrects it. The pump
    # adds only its pulses' share of its few tens of uA, well under 1% of the ring's current.
    supply = numpy.full_like(time, vdd)
    power = measure.mean_power(time, supply, -numpy.asarray(waves["current"]), times[0], bounds[-1])
    return {"times": times, "errors": errors, "counts": counts, "charges": charges,
            "count_errors": sum(1 for count in counts if count != divide),
            "charge_errors": len(failures), "charge_failures": failures, "power": power,
            "charge_deviation": deviation, "charge_worst_cycle": worst, "charge_offset": offset}


def settled_offset(waves, times, errors, settled_at, c1, c2, up, down):
    """Charge offset (s) fitted over the settled cycles of a whole run, with run B's charge measurement.

    In lock the net charge of a cycle is near zero, so the offset comes close to minus the settled
    error. A cycle whose period runs past the end of the run is left out. Returns the offset and the
    number of cycles fitted.
    """
    for key in ("time", "vtune", "vc1"):
        if key not in waves:
            raise measure.MeasureError(f"loop waveform has no {key}")
    time = waves["time"]
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    keep = (times >= settled_at) & (times + PERIOD / 2 <= time[-1])
    if not keep.any():
        raise measure.MeasureError("no settled cycle closes before the end of the run")
    times, errors = times[keep], errors[keep]
    charges = measure.cycle_charges(time, waves["vtune"], waves["vc1"], charge_bounds(times), c1, c2)
    offset = measure.charge_offset(errors, charges, up, down, SETTLED_THRESHOLD)
    return offset, times.size


def model_error_pct(model_errors, run_errors, cycles=AGREEMENT_CYCLES, run_settled=None):
    """Agreement of the model with a run on the phase step, in %.

    A run too short to show its own settled value takes run_settled, and the model then takes its
    own from its whole response.
    """
    from model import compare

    if run_settled is None:
        return compare.agreement_pct(model_errors, run_errors, cycles=cycles)
    return compare.agreement_pct(model_errors, run_errors, cycles=cycles,
                                 model_settled=compare.settled_value(model_errors), transistor_settled=run_settled)


def gain_error_pct(model_errors, run_errors):
    """Loop gain fitted to a run against the model's, |ratio - 1| in %."""
    from model import compare

    return 100.0 * abs(compare.loop_gain_ratio(model_errors, run_errors) - 1.0)


# Decks and stand-ins

def stand_in_text(block, parameters):
    """A subcircuit named as the block that instantiates its stand-in."""
    path = STAND_INS / f"{block}_model.sp"
    text = path.read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{block}_model\s+(.*?)$", joined, re.M | re.I)
    if not match:
        raise LoopError(f"{path} has no .subckt {block}_model")
    ports = [port for port in match.group(1).split() if "=" not in port]
    settings = " ".join(f"{key}={value}" for key, value in parameters.get(block, {}).items())
    return (f"{text}\n.subckt {block} {' '.join(ports)}\n"
            f"xmodel {' '.join(ports)} {block}_model {settings}\n.ends {block}\n")


def fitted_top(text):
    """crebs_top with the ring, buffer, prescaler, counter and window flop replaced by the stand-in."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    kept, dropped = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in REPLACED:
            dropped.append(words[-1].lower())
            continue
        if words and words[0].lower() == ".ends":
            kept.append("xringdiv vdd vss vtune ib_ring fdiv crebs_ringdiv_model fnom={fnom} n={ratio} "
                        "tgrid={tgrid} delay={tdelay} tref={tref} fine={tfine} settle={tsettle} coarse={tmax}")
        kept.append(line)
    missing = sorted(set(REPLACED) - set(dropped))
    if missing:
        raise LoopError(f"crebs_top has no instance of {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def compile_guard(folder):
    """Build the step guard's OSDI library in the run folder."""
    target = (Path(folder) / "crebs_step_guard.osdi").resolve()
    try:
        result = subprocess.run(["openvaf", str(GUARD), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LoopError("openvaf is not on PATH, so the step guard of run A can't be built") from error
    if result.returncode != 0 or not target.exists():
        raise LoopError(f"openvaf failed on {GUARD.name}: {(result.stdout + result.stderr).strip()[-300:]}")
    return target


def table_text(fit, code, vtune, span=TABLE_SPAN, step=TABLE_STEP):
    """The fitted band as a piecewise-linear frequency in GHz against vtune, centred on the preset and cut
    to the fit's vtune levels."""
    count = int(round(span / step))
    volts = vtune + step * numpy.arange(-count, count + 1)

    # Keep the table inside the fit, which holds its end values outside and has no gain there.
    # A preset low in the window at ff and 125 C lies under span above the fit's lowest level.
    levels = fit.ring_vtune
    volts = volts[(volts >= levels[0] - 1e-9) & (volts <= levels[-1] + 1e-9)]
    if volts.size == 0 or vtune - volts[0] < TABLE_LEAST or volts[-1] - vtune < TABLE_LEAST:
        raise LoopError(f"the preset {vtune:.4f} V lies within {TABLE_LEAST * 1e3:.0f} mV of the ring fit's "
                        f"ends ({levels[0]:.3f} to {levels[-1]:.3f} V)")
    frequencies = numpy.array([fit.ring_hz(code, float(volt)) for volt in volts], dtype=float)
    if not numpy.all(numpy.isfinite(frequencies)) or numpy.any(numpy.diff(frequencies) <= 0):
        raise LoopError(f"ring fit of band {code} does not rise with vtune around {vtune:.4f} V")
    pairs = [f"{volt:.6f},{frequency / 1e9:.9f}" for volt, frequency in zip(volts, frequencies)]
    rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    body = "\n+ , ".join(rows)
    return (f"* band {code} of the ring fit, GHz against vtune\n.subckt crebs_ring_table vtune vss freq\n"
            f"bfreq freq vss v=pwl(v(vtune,vss), {body})\n.ends crebs_ring_table\n")


class Loop:
    """One set of loop runs in one folder."""

    def __init__(self, folder, corner, stand_ins=(), model_parameters=None, extra=(), top=None, osdi=()):
        self.folder = Path(folder)
        self.corner = corner
        self.stand_ins = list(stand_ins)
        self.folder.mkdir(parents=True, exist_ok=True)
        extra = list(extra)
        for block in self.stand_ins:
            path = self.folder / f"{block}_stand_in.sp"
            path.write_text(stand_in_text(block, model_parameters or {}))
            extra.append(path)
        cells = [cell for cell in CELLS if cell not in self.stand_ins]
        spice.prepare(self.folder, cells, corner, extra=extra)
        with open(self.folder / ".spiceinit", "a") as handle:
            for path in osdi:
                handle.write(f"osdi {path}\n")
        (self.folder / "top.spice").write_text(top if top is not None else TOP.read_text())
        (self.folder / "preset.spice").write_text("")
        (self.folder / "reset.spice").write_text("")

    def hold_logic(self, params, deck, tmax):
        """Take the logic's reset state from the held start: the supply and the bench's drive ramp from
        0 V with the detector's clear and the divider's reset held, the pump off and the reference still.

        Every later run starts at full supply with these nodes set, so that ngspice never solves them
        through the detector's flops or the prescaler's and counter's dynamic stages.
        """
        text = Path(deck).read_text()
        preset = self.folder / "preset.spice"
        kept = preset.read_text()
        preset.write_text("")
        (self.folder / "reset.spice").write_text("")
        later = 2 * spice.START
        held = {"reset": 1, "tramp": spice.RAMP, "tstop": spice.START, "tmax": tmax, "pump_on": 0,
                "tref": later, "tclr": later, "trst": later}
        held = {key: value for key, value in dict(params, **held).items()
                if re.search(rf"^\.param\s+{key}\s*=", text, re.M | re.I)}
        spice.run(deck, self.folder, {key: f"{value:.9g}" for key, value in held.items()}, name="held",
                  expect=("t_end", "t_stop"))
        preset.write_text(kept)
        state = spice.held_state(spice.read_raw_point(self.folder / "reset.raw"),
                                 spice.ic_nodes(text) | spice.ic_nodes(kept))
        if not state:
            raise LoopError("the held start left no logic node to set")
        (self.folder / "reset.spice").write_text(state)
        spice.progress(f"logic held in reset through a {spice.RAMP * 1e9:g} ns supply ramp, "
                       f"{state.count(chr(10))} nodes set")

    def preset_pump(self, params):
        """Start the pump and bias at their operating point with vtune at the preset.

        The pump's replica amplifier slews its 0.5 pF compensation node at a few mV/ns, so from
        zero it would pump the loop off for tens of ns after the step. ib_ring is preset too, because
        the ring's 3 kHz gate filter would hold it wherever the run starts it.
        """
        names = ["vpreset"] + [key for key in params if re.fullmatch(r"[bc][0-5]", key)]
        figures = spice.run(PRESET_DECK, self.folder, {key: f"{params[key]:.6g}" for key in names},
                            name="preset", expect=("t_end", "t_stop"))
        lines = [f".ic v(xtop.{key})={value:.6g}" for key, value in figures.items()
                 if key.startswith(("xcp.", "xbias.")) or key in ("ib_pump", "ib_ring")]
        if not any(line.startswith(".ic v(xtop.xcp.") for line in lines):
            raise LoopError("the pump preset printed no pump node")
        if not any(line.startswith(".ic v(xtop.ib_ring)") for line in lines):
            raise LoopError("the pump preset printed no ib_ring")
        (self.folder / "preset.spice").write_text("\n".join(lines) + "\n")
        spice.progress(f"pump and bias preset from their operating point, {len(lines)} nodes")

    def run(self, params, name, deck=DECK, waves=WAVES, output="loop.txt"):
        figures = spice.run(deck, self.folder, {key: f"{value:.9g}" for key, value in params.items()},
                            name=name, expect=("t_end", "t_stop"))
        return figures, spice.read_wrdata(self.folder / output, waves)

    def calibrate(self, params, kvco, deck=DECK, settled=8e-9):
        """Open-loop run at the preset: the frequency over the last divider period, once the ring has
        settled, and the divider phase.

        The preset is then moved onto the target by the oscillator gain, and the first divider edge
        is scaled with the period, so one run serves.
        """
        tstop = params["trst"] + 3 * PERIOD + 0.5e-9
        params = dict(params, pump_on=0, tclr=2 * tstop, tstop=tstop)
        vdd = self.corner.vdd
        _, waves = self.run(params, "calibrate", deck)
        edges = measure.crossings(waves["time"], waves["fdiv"], vdd / 2, "rise")
        edges = edges[edges > params["trst"]]
        reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
        last = edges[edges > settled]
        if last.size < 2 or reference.size < 1:
            raise LoopError(f"{edges.size} divider and {reference.size} reference edges in the calibration run")
        fout = DIVIDE * (last.size - 1) / (last[-1] - last[0])
        vpreset = params["vpreset"] + (TARGET_HZ - fout) / kvco
        first_edge = params["trst"] + (edges[0] - params["trst"]) * fout / TARGET_HZ
        ref_delay = reference[0] - params["tref"]
        spice.progress(f"preset {params['vpreset']:.4f} V runs at {fout / 1e9:.5f} GHz, moved to {vpreset:.4f} V")
        spice.progress(f"first divider edge at {first_edge * 1e9:.4f} ns, reference delay {ref_delay * 1e12:.1f} ps")
        return vpreset, first_edge, ref_delay

    def lock(self, params, kvco, tstop, tmax, deck=DECK):
        """Calibrate, step and close the loop; tstop is counted from the step when it is negative."""
        if deck == DECK:
            self.preset_pump(params)
        self.hold_logic(params, deck, tmax)
        vpreset, first_edge, ref_delay = self.calibrate(dict(params, tmax=tmax), kvco, deck)
        timing = step_timing(first_edge, ref_delay)
        step_time = timing["tref"] + PERIOD
        stop = step_time - tstop if tstop < 0 else tstop
        run_params = dict(params, vpreset=vpreset, tstop=stop, tmax=tmax, pump_on=1, **timing)
        spice.progress(f"closing the loop: {stop * 1e9:g} ns, step at {step_time * 1e9:.3f} ns, "
                       f"step cap {tmax * 1e12:g} ps")
        _, waves = self.run(run_params, "loop", deck)
        return waves, step_time, vpreset

    def fitted(self, params, tstop, tmax, calibration=12e-9):
        """Run A: an open-loop piece to place the reference, then the step and the closed loop."""
        self.preset_pump(params)
        self.hold_logic(params, FITTED_DECK, tmax)
        open_params = dict(params, pump_on=0, tclr=2 * calibration, tstop=calibration, tmax=tmax)
        _, waves = self.run(open_params, "calibrate_a", FITTED_DECK, FITTED_WAVES, "loop_a.txt")
        vdd = self.corner.vdd
        edges = measure.crossings(waves["time"], waves["fdiv"], vdd / 2, "rise")
        edges = edges[edges > params["tgrid"] + PERIOD / 2]
        reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
        if edges.size < 1 or reference.size < 1:
            raise LoopError("no divider or reference edge in run A's open-loop piece")
        ref_delay = reference[0] - params["tref"]
        timing = step_timing(edges[0], ref_delay)
        step_time = timing["tref"] + PERIOD
        spice.progress(f"divider edge at {edges[0] * 1e9:.4f} ns, reference delay {ref_delay * 1e12:.1f} ps")
        spice.progress(f"closing run A: {tstop * 1e9:g} ns, step at {step_time * 1e9:.3f} ns, "
                       f"step cap {tmax * 1e12:g} ps")
        run_params = dict(params, tstop=tstop, tmax=tmax, pump_on=1, **timing)
        _, waves = self.run(run_params, "loop_a", FITTED_DECK, FITTED_WAVES, "loop_a.txt")
        return waves, step_time


# Fits and presets

def fit_blocks(folder, corner):
    """Fit the ring, divider, pump and detector at the corner, by simulation."""
    from model import fit

    start = cpu_seconds()
    spice.progress(f"fitting {', '.join(FIT_PARTS)} at {corner.name}")
    result = fit.fit_corner(folder, corner, parts=FIT_PARTS)
    spice.progress(f"fits took {cpu_seconds() - start:.0f} CPU-s")
    return result


def solve_vtune(fit, code, target_hz, low, high):
    """vtune at which the fitted band runs at the target, by bisection on the monotone fit."""
    f_low, f_high = fit.ring_hz(code, low) - target_hz, fit.ring_hz(code, high) - target_hz
    if f_low > 0 or f_high < 0:
        raise LoopError(f"band {code} does not reach {target_hz / 1e9:.3f} GHz between {low:.3f} and {high:.3f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if fit.ring_hz(code, middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fitted_presets(fit, corner):
    """Band nearest the target at mid-window, the vtune that gives the target, its gain and the pump code."""
    vdd = corner.vdd
    mid = 0.5 * vdd
    code = min(range(16), key=lambda band: (abs(fit.ring_hz(band, mid) - TARGET_HZ), band))
    vtune = solve_vtune(fit, code, TARGET_HZ, 0.3286 * vdd, 0.6714 * vdd)
    kvco = fit.ring_gain(code, vtune)
    if kvco <= 0:
        raise LoopError(f"band {code} has no positive gain at {vtune:.4f} V")
    icp = pump_current(kvco, rscale=corner.rscale, cscale=corner.cscale)
    pump = pump_code(icp, vdd, corner.rscale)
    spice.progress(f"preset band {code}, vtune {vtune:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
                   f"Icp {icp * 1e6:.2f} uA, pump code {pump}")
    return code, vtune, kvco, pump


def oscillator_presets(folder, corner):
    """Band nearest mid-window at the target, the vtune that gives it, and the gain there, from the
    oscillator bench's helpers (stand-in runs only)."""
    from benches import vco

    mid = 0.5 * corner.vdd
    code = vco.find_code(folder, corner, TARGET_HZ, mid)
    low, high = mid - 0.03, mid + 0.03
    f_low = vco.ring_frequency(folder, corner, code, low)
    f_high = vco.ring_frequency(folder, corner, code, high)
    kvco = (f_high - f_low) / (high - low)
    if kvco <= 0:
        raise LoopError(f"band {code} has no positive gain near mid-window")
    vtune = low + (TARGET_HZ - f_low) / kvco
    spice.progress(f"band {code}: {f_low / 1e9:.3f} GHz at {low:.3f} V, {f_high / 1e9:.3f} GHz at {high:.3f} V")
    return code, vtune, kvco


def model_response(fit, code, pump, vtune):
    """The model's per-cycle phase error after the same step, from the same preset codes."""
    from model import loop as model_loop

    start = cpu_seconds()
    errors = numpy.asarray(model_loop.phase_step_response(fit, n=DIVIDE, band=code, icp=pump, vtune=vtune,
                                                          step_s=STEP, cycles=MODEL_CYCLES), dtype=float)
    if errors.size < MODEL_CYCLES or not numpy.all(numpy.isfinite(errors)):
        raise LoopError(f"the model gave {errors.size} usable cycles of {MODEL_CYCLES}")
    spice.progress(f"model response, {cpu_seconds() - start:.1f} CPU-s: "
                   + " ".join(f"{value * 1e12:.1f}" for value in errors[:12]) + " ... ps")
    return errors


# Runs

def run_a(folder, corner, fit, code, vtune, pump, tmax=CAP_A, tstop=STOP):
    """The loop with the fitted ring and divider stand-in, every other block on transistors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.spice").write_text(table_text(fit, code, vtune))
    guard = compile_guard(folder)
    loop = Loop(folder, corner, extra=[RINGDIV], top=fitted_top(TOP.read_text()), osdi=[guard])
    params = {"vpreset": vtune, "tref": 4e-9, "fnom": TARGET_HZ / 1e9, "ratio": DIVIDE, "tgrid": 1e-9,
              "tdelay": fit.divider_delay_s, "tfine": min(FINE_A, tmax), "tsettle": min(SETTLE_A, tmax),
              **bits("b", code, 4),
              **bits("c", pump, 6)}
    waves, step_time = loop.fitted(params, tstop, tmax)
    result = fitted_figures(waves, corner.vdd, step_time)
    result["waves"] = waves
    result["step_time"] = step_time
    return result


def run_b(folder, corner, fit, code, vtune, kvco, pump, tmax=CAP_B, cycles=CYCLES_B):
    """Every block on transistors, started in lock, for the cycles after the step."""
    loop = Loop(folder, corner)
    params = {"vpreset": vtune, "trst": 1e-9, "tref": 4e-9, **bits("b", code, 4), **bits("c", pump, 6)}
    waves, step_time, vpreset = loop.lock(params, kvco, -(cycles + 0.15) * PERIOD, tmax)
    up, down = fit.pump_current(pump, vpreset)
    result = cycle_figures(waves, corner.vdd, step_time, DIVIDE, fit.c1_f, fit.c2_f, abs(up), abs(down), cycles)
    result["waves"] = waves
    result["step_time"] = step_time
    result["up"], result["down"] = abs(up), abs(down)
    return result


def run_whole(folder, corner, code, vtune, kvco, pump, tstop, tmax, stand_ins=(), behavioural=False):
    """The whole loop on transistors (or with stand-ins) for a long run."""
    vdd = corner.vdd
    parameters = {"crebs_vco": {"f0": f"{TARGET_HZ:g}", "v0": f"{vtune:.6g}", "kvco": f"{kvco:.6g}"}}
    loop = Loop(folder, corner, stand_ins, parameters)
    params = {"vpreset": vtune, "trst": 1e-9, "tref": 4e-9, **bits("b", code, 4), **bits("c", pump, 6)}
    deck = DECK
    if behavioural:
        deck = MODEL_DECK
        params = {"vpreset": vtune, "trst": 1e-9, "tref": 4e-9, "f0": TARGET_HZ, "v0": vtune, "kvco": kvco,
                  "icp": UNIT * pump * (vdd / 0.70) / corner.rscale}
    waves, step_time, vpreset = loop.lock(params, kvco, tstop, tmax, deck)
    result = lock_figures(waves, vdd, step_time)
    result["waves"] = waves
    result["step_time"] = step_time
    result["vpreset"] = vpreset
    return result


def print_errors(label, errors):
    spice.progress(f"{label} phase error per reference cycle (ps): "
                   + " ".join(f"{value * 1e12:.1f}" for value in errors))


def plot(result, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = result["waves"]
    start = result["step_time"]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(5, 3.6), dpi=100)
    top.plot((result["times"] - start) * 1e9, result["errors"] * 1e12, ".", markersize=3)
    top.axhspan((result["final_error"] - BAND) * 1e12, (result["final_error"] + BAND) * 1e12, alpha=0.2)
    top.axvline(result["settle"] * 1e9, linestyle="--", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    bottom.plot((waves["time"] - start) * 1e9, waves["vtune"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time from the step (ns)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    spice.progress(f"wrote {path}")


def replot(folder, corner):
    """Plot a finished loop run from its folder, taking the step from the deck's reference delay."""
    folder = Path(folder)
    deck = folder / "loop.sp"
    if not deck.exists():
        raise LoopError(f"{deck} is missing")
    match = re.search(r"^\.param\s+tref\s*=\s*(\S+)", deck.read_text(), re.M)
    if not match:
        raise LoopError(f"{deck} has no .param tref")
    waves = spice.read_wrdata(folder / "loop.txt", WAVES)
    step_time = float(match.group(1)) + PERIOD
    result = lock_figures(waves, corner.vdd, step_time)
    result["waves"] = waves
    result["step_time"] = step_time
    plot(result)


# Bench forms

def two_runs(folder, corner, runs):
    """Fits, run A, run B and the model: the bench's figures."""
    fit = fit_blocks(folder / "fit", corner)
    code, vtune, kvco, pump = fitted_presets(fit, corner)
    figures = {}

    if "a" in runs:
        start = cpu_seconds()
        spice.progress("run A: ring and divider fitted, every other block on transistors")
        a = run_a(folder / "a", corner, fit, code, vtune, pump)
        print_errors("run A", a["errors"])
        spice.progress(f"run A: step {a['first_error'] * 1e12:.1f} ps, end value {a['final_error'] * 1e12:.2f} ps, "
                       f"{cpu_seconds() - start:.0f} CPU-s")
        figures["settle_ns"] = a["settle"] * 1e9

    if "b" in runs:
        start = cpu_seconds()
        spice.progress(f"run B: every block on transistors, {CYCLES_B} cycles from the step")
        b = run_b(folder / "b", corner, fit, code, vtune, kvco, pump)
        print_errors("run B", b["errors"])
        spice.progress("run B ring edges per divider period: " + " ".join(str(count) for count in b["counts"]))
        spice.progress("run B net charge per cycle (fC): " + " ".join(f"{q * 1e15:.2f}" for q in b["charges"])
                       + f", pump {b['up'] * 1e6:.2f} uA up, {b['down'] * 1e6:.2f} uA down")
        spice.progress(f"run B worst charge against the pump current times the error: "
                       f"{100 * b['charge_deviation']:.1f}% off in cycle {b['charge_worst_cycle']}, "
                       f"offset fitted over the judged cycles {b['charge_offset'] * 1e12:+.2f} ps")
        for index, reason in b["charge_failures"]:
            spice.progress(f"run B cycle {index}: {reason}")
        spice.progress(f"run B: {cpu_seconds() - start:.0f} CPU-s")
        figures["power_mw"] = b["power"] * 1e3
        figures["count_errors"] = b["count_errors"]
        figures["charge_errors"] = b["charge_errors"]
        figures["charge_dev_pct"] = 100 * b["charge_deviation"]
        figures["charge_offset_ps"] = b["charge_offset"] * 1e12

    model = model_response(fit, code, pump, vtune)
    if "a" in runs:
        figures["model_error_pct"] = model_error_pct(model, a["errors"])
    if "b" in runs:
        # Run B has not settled in its ten cycles, so it is taken less run A's end value, which the same
        # detector and pump set, or less the model's when run A was not run.
        settled = a["final_error"] if "a" in runs else float(numpy.mean(model[-HOLD:]))
        figures["gain_error_pct"] = gain_error_pct(model, b["errors"])
        figures["model_error_b_pct"] = model_error_pct(model, b["errors"], cycles=CYCLES_B, run_settled=settled)
    return figures


def whole_run(folder, corner, args, stand_ins):
    """The whole loop for a long run, with the model compared where the fits are made."""
    if stand_ins:
        vdd = corner.vdd
        if "crebs_vco" in stand_ins:
            code, vtune, kvco = 0, 0.5 * vdd, DIVIDE * 200e6
        else:
            code, vtune, kvco = oscillator_presets(folder / "vco", corner)
        icp = pump_current(kvco, rscale=corner.rscale, cscale=corner.cscale)
        pump = pump_code(icp, vdd, corner.rscale)
        fit = None
    else:
        fit = fit_blocks(folder / "fit", corner)
        code, vtune, kvco, pump = fitted_presets(fit, corner)
    result = run_whole(folder / "whole", corner, code, vtune, kvco, pump, args.stop, args.step_cap or CAP_WHOLE,
                       stand_ins, args.behavioural)
    print_errors("whole run", result["errors"])
    spice.progress(f"step {result['first_error'] * 1e12:.1f} ps, end value {result['final_error'] * 1e12:.2f} ps, "
                   f"output {result['fout'] / 1e9:.5f} GHz")
    if args.plot:
        plot(result)
    if fit is None:
        spice.progress(f"settle {result['settle'] * 1e9:.1f} ns, power {result['power'] * 1e3:.3f} mW "
                       "(stand-ins, no figures)")
        return {}

    model = model_response(fit, code, pump, vtune)
    figures = {"settle_ns": result["settle"] * 1e9, "power_mw": result["power"] * 1e3,
               "fout_ghz": result["fout"] / 1e9, "model_error_pct": model_error_pct(model, result["errors"])}

    # fit the pump's charge offset as run B does, at run B's pump currents
    up, down = fit.pump_current(pump, result["vpreset"])
    offset, count = settled_offset(result["waves"], result["times"], result["errors"], result["settled_at"],
                                   fit.c1_f, fit.c2_f, abs(up), abs(down))
    spice.progress(f"charge offset fitted over the {count} settled cycles {offset * 1e12:+.2f} ps, "
                   f"pump {abs(up) * 1e6:.2f} uA up, {abs(down) * 1e6:.2f} uA down")
    figures["charge_offset_ps"] = offset * 1e12
    return figures


def cap_check(folder, corner):
    """Run A at its own step cap and at 2 ps; the worst per-cycle difference of the phase errors."""
    fit = fit_blocks(folder / "fit", corner)
    code, vtune, _, pump = fitted_presets(fit, corner)
    runs = {}
    for cap in (CAP_A, CAP_CHECK):
        start = cpu_seconds()
        runs[cap] = run_a(folder / f"a_{cap * 1e12:g}ps", corner, fit, code, vtune, pump, tmax=cap)
        print_errors(f"run A at {cap * 1e12:g} ps", runs[cap]["errors"])
        spice.progress(f"run A at {cap * 1e12:g} ps: settle {runs[cap]['settle'] * 1e9:.1f} ns, "
                       f"{cpu_seconds() - start:.0f} CPU-s")
    coarse, fine = runs[CAP_A]["errors"], runs[CAP_CHECK]["errors"]
    if coarse.size != fine.size:
        raise measure.MeasureError(f"the two runs hold {coarse.size} and {fine.size} cycles")
    worst = int(numpy.argmax(numpy.abs(coarse - fine)))
    spice.progress(f"largest difference in cycle {worst} of {coarse.size}")
    return {"cap_difference_ps": numpy.max(numpy.abs(coarse - fine)) * 1e12,
            "settle_ns": runs[CAP_A]["settle"] * 1e9, "settle_fine_ns": runs[CAP_CHECK]["settle"] * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--runs", default="ab", help="two-run form: a, b or ab")
    parser.add_argument("--whole", action="store_true", help="run the whole loop on transistors instead")
    parser.add_argument("--check-cap", action="store_true", help="compare run A with a run at a 2 ps cap")
    parser.add_argument("--stop", type=float, default=STOP, help="whole run length in seconds")
    parser.add_argument("--step-cap", type=float, help="whole run time step cap in seconds")
    parser.add_argument("--stand-ins", default="", help="whole run: blocks to replace by stand-ins, or all")
    parser.add_argument("--behavioural", action="store_true", help="whole run on the behavioural loop deck")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(spice.ROOT)}")
    parser.add_argument("--replot", metavar="FOLDER", help="only plot the finished whole run in FOLDER")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner)
    if args.replot:
        try:
            replot(args.replot, corner)
        except (spice.SpiceError, measure.MeasureError, LoopError) as error:
            spice.progress(f"FAILED: {error}")
            return 1
        return 0
    folder = spice.bench_folder("loop", corner, args.folder)
    stand_ins = CELLS[:-1] if args.stand_ins == "all" or args.behavioural else \
        [block for block in args.stand_ins.split(",") if block]
    unknown = [block for block in stand_ins if block not in CELLS[:-1]]
    if unknown:
        parser.error(f"no stand-in for {', '.join(unknown)}")
    if stand_ins and not args.whole:
        parser.error("stand-ins apply to the whole run only")
    if stand_ins and spice.under_signoff():
        parser.error("signoff runs the loop without the swap stand-ins")
    if not set(args.runs) <= {"a", "b"} or not args.runs:
        parser.error("--runs takes a, b or ab")
    start_cpu = cpu_seconds()

    try:
        if args.whole:
            spice.progress(f"whole loop at {corner.name}, divide by {DIVIDE}, "
                           f"stand-ins: {', '.join(stand_ins) or 'none'}")
            figures = whole_run(folder, corner, args, stand_ins)
        elif args.check_cap:
            spice.progress(f"run A step caps at {corner.name}: {CAP_A * 1e12:g} ps against {CAP_CHECK * 1e12:g} ps")
            figures = cap_check(folder, corner)
        else:
            spice.progress(f"loop at {corner.name} in two runs, divide by {DIVIDE}, runs {args.runs}")
            figures = two_runs(folder, corner, args.runs)
    except (spice.SpiceError, measure.MeasureError, LoopError, ImportError, ValueError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("cpu_s", cpu_seconds() - start_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
