"""CREBS closed-loop bench."""

import argparse
import math
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy

from benches import measure, spice

DECK = spice.ROOT / "benches" / "decks" / "loop.sp"
PRESET_DECK = spice.ROOT / "benches" / "decks" / "loop_preset.sp"
MODEL_DECK = spice.ROOT / "benches" / "behavioural" / "loop.sp"
STAND_INS = spice.ROOT / "benches" / "behavioural"
TOP = spice.ROOT / "circuits" / "crebs_top.sp"
PLOT = spice.ROOT / "doc" / "plots" / "lock_transient.png"
CELLS = ["crebs_bias", "crebs_vco", "crebs_buf", "crebs_presc", "crebs_pcnt", "crebs_wflop",
         "crebs_hold", "crebs_pfd", "crebs_cp", "crebs_lf"]
WAVES = ["ref", "fdiv", "vtune", "out", "current"]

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


def lock_figures(waves, vdd, step_time, divide=DIVIDE):
    """Settle time, locked power, output frequency and phase errors from a loop run."""
    for key in ("time", "ref", "fdiv", "out", "current"):
        if key not in waves:
            raise measure.MeasureError(f"loop waveform has no {key}")
    time = waves["time"]
    half = vdd / 2
    reference = measure.crossings(time, waves["ref"], half, "rise")
    divided = measure.crossings(time, waves["fdiv"], half, "rise")
    reference = reference[reference >= step_time - PERIOD / 4]
    if reference.size < HOLD + 1 or divided.size < HOLD + 1:
        raise measure.MeasureError(f"{reference.size} reference and {divided.size} divider edges after the step")
    times, errors = measure.phase_errors(reference, divided, PERIOD)
    if times.size != reference.size:
        raise measure.MeasureError(f"{reference.size - times.size} reference cycles without a divider edge: "
                                   "the loop slipped")
    settled = measure.settle_time(times, errors, BAND, HOLD)
    fout = measure.frequency(time, waves["out"], half, after=settled)
    if abs(fout / (divide * REFERENCE_HZ) - 1) > LOCKED_TOLERANCE:
        raise measure.MeasureError(f"output at {fout / 1e9:.4f} GHz over the last stretch: not locked")
    supply = numpy.full_like(time, vdd)
    power = measure.mean_power(time, supply, -numpy.asarray(waves["current"]), settled, time[-1])
    return {"settle": settled - step_time, "power": power, "fout": fout, "first_error": errors[0],
            "final_error": errors[-HOLD:].mean(), "times": times, "errors": errors}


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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Loop:
    """One corner's loop runs in one folder."""

    def __init__(self, folder, corner, stand_ins=(), model_parameters=None):
        self.folder = Path(folder)
        self.corner = corner
        self.stand_ins = list(stand_ins)
        extra = []
        self.folder.mkdir(parents=True, exist_ok=True)
        for block in self.stand_ins:
            path = self.folder / f"{block}_stand_in.sp"
            path.write_text(stand_in_text(block, model_parameters or {}))
            extra.append(path)
        cells = [cell for cell in CELLS if cell not in self.stand_ins]
        spice.prepare(self.folder, cells, corner, extra=extra)
        shutil.copyfile(TOP, self.folder / "top.spice")
        (self.folder / "preset.spice").write_text("")

    def preset_pump(self, params):
        """Start the pump and bias at their operating point with vtune at the preset.

        The pump's replica amplifier slews its 0.5 pF compensation node at a few mV/ns, so from
        zero it would pump the loop off for tens of ns after the step.
        """
        names = ["vpreset"] + [key for key in params if re.fullmatch(r"c[0-5]", key)]
        figures = spice.run(PRESET_DECK, self.folder, {key: f"{params[key]:.6g}" for key in names},
                            name="preset", expect=("t_end", "t_stop"))
        lines = [f".ic v(xtop.{key})={value:.6g}" for key, value in figures.items()
                 if key.startswith(("xcp.", "xbias.")) or key == "ib_pump"]
        if not any(line.startswith(".ic v(xtop.xcp.") for line in lines):
            raise LoopError("the pump preset printed no pump node")
        (self.folder / "preset.spice").write_text("\n".join(lines) + "\n")
        spice.progress(f"pump and bias preset from their operating point, {len(lines)} nodes")

    def run(self, params, name, deck=DECK):
        figures = spice.run(deck, self.folder, {key: f"{value:.6g}" for key, value in params.items()},
                            name=name, expect=("t_end", "t_stop"))
        return figures, spice.read_wrdata(self.folder / "loop.txt", WAVES)

    def calibrate(self, params, kvco, deck=DECK, tstop=16e-9, settled=8e-9):
        """Open-loop run at the preset: the frequency once the ring has settled, and the divider phase.

        The preset is then moved onto the target by the oscillator gain, and the first divider edge
        is scaled with the period, so one run serves.
        """
        params = dict(params, pump_on=0, tclr=2 * tstop, tstop=tstop)
        vdd = self.corner.vdd
        _, waves = self.run(params, "calibrate", deck)
        fout = measure.frequency(waves["time"], waves["out"], vdd / 2, after=settled)
        edges = measure.crossings(waves["time"], waves["fdiv"], vdd / 2, "rise")
        edges = edges[edges > params["trst"]]
        reference = measure.crossings(waves["time"], waves["ref"], vdd / 2, "rise")
        if edges.size < 1 or reference.size < 1:
            raise LoopError("no divider or reference edge in the calibration run")
        vpreset = params["vpreset"] + (TARGET_HZ - fout) / kvco
        first_edge = params["trst"] + (edges[0] - params["trst"]) * fout / TARGET_HZ
        ref_delay = reference[0] - params["tref"]
        spice.progress(f"preset {params['vpreset']:.4f} V runs at {fout / 1e9:.4f} GHz, moved to {vpreset:.4f} V")
        spice.progress(f"first divider edge at {first_edge * 1e9:.4f} ns, reference delay {ref_delay * 1e12:.1f} ps")
        return vpreset, first_edge, ref_delay

    def lock(self, params, kvco, tstop, tmax, deck=DECK):
        if deck == DECK:
            self.preset_pump(params)
        vpreset, first_edge, ref_delay = self.calibrate(dict(params, tmax=tmax), kvco, deck)
        timing = step_timing(first_edge, ref_delay)
        run_params = dict(params, vpreset=vpreset, tstop=tstop, tmax=tmax, pump_on=1, **timing)
        spice.progress(f"closing the loop: {tstop * 1e9:g} ns, step cap {tmax * 1e12:g} ps")
        _, waves = self.run(run_params, "loop", deck)
        step_time = timing["tref"] + PERIOD
        result = lock_figures(waves, self.corner.vdd, step_time)
        result["waves"] = waves
        result["step_time"] = step_time
        return result


def oscillator_presets(folder, corner):
    """Band nearest mid-window at the target, the vtune that gives it, and the gain there."""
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--stop", type=float, default=340e-9, help="run length in seconds")
    parser.add_argument("--step-cap", type=float, default=4e-12, help="time step cap in seconds")
    parser.add_argument("--stand-ins", default="", help="blocks to replace by stand-ins, or all")
    parser.add_argument("--behavioural", action="store_true", help="run the behavioural loop deck")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(spice.ROOT)}")
    parser.add_argument("--replot", metavar="FOLDER", help="only plot the finished run in FOLDER")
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
    if stand_ins and spice.under_signoff():
        parser.error("signoff runs the loop on transistors only")
    start_cpu = cpu_seconds()
    spice.progress(f"loop at {corner.name}, divide by {DIVIDE}, stand-ins: {', '.join(stand_ins) or 'none'}")

    try:
        vdd = corner.vdd
        if "crebs_vco" in stand_ins:
            code, vtune, kvco = 0, 0.5 * vdd, DIVIDE * 200e6
        else:
            code, vtune, kvco = oscillator_presets(folder / "vco", corner)
        icp = pump_current(kvco, rscale=corner.rscale, cscale=corner.cscale)
        pump = pump_code(icp, vdd, corner.rscale)
        spice.progress(f"preset band {code}, vtune {vtune:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
                       f"Icp {icp * 1e6:.2f} uA, pump code {pump}")
        parameters = {"crebs_vco": {"f0": f"{TARGET_HZ:g}", "v0": f"{vtune:.6g}", "kvco": f"{kvco:.6g}"}}
        loop = Loop(folder, corner, stand_ins, parameters)
        params = {"vpreset": vtune, "trst": 1e-9, "tref": 4e-9, **bits("b", code, 4), **bits("c", pump, 6)}
        deck = DECK
        if args.behavioural:
            deck = MODEL_DECK
            params = {"vpreset": vtune, "trst": 1e-9, "tref": 4e-9, "f0": TARGET_HZ, "v0": vtune, "kvco": kvco,
                      "icp": UNIT * pump * (vdd / 0.70) / corner.rscale}
        result = loop.lock(params, kvco, args.stop, args.step_cap, deck)
    except (spice.SpiceError, measure.MeasureError, LoopError, ImportError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    spice.progress(f"step {result['first_error'] * 1e12:.1f} ps, end value {result['final_error'] * 1e12:.2f} ps")
    spice.progress("phase error per reference cycle (ps): "
                   + " ".join(f"{value * 1e12:.1f}" for value in result["errors"]))
    if stand_ins:
        spice.progress(f"settle {result['settle'] * 1e9:.1f} ns, power {result['power'] * 1e3:.3f} mW, "
                       f"output {result['fout'] / 1e9:.5f} GHz, CPU {cpu_seconds() - start_cpu:.0f} s")
    else:
        spice.figure("settle_ns", result["settle"] * 1e9)
        spice.figure("power_mw", result["power"] * 1e3)
        spice.figure("fout_ghz", result["fout"] / 1e9)
        spice.figure("cpu_s", cpu_seconds() - start_cpu)
    if args.plot:
        plot(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
