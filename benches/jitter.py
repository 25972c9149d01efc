"""Runs behind the model bench's random jitter estimate."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

import spice
from benches import ringnoise
from spice import measure
from model import dynamics, jitter

CELLS = ["crebs_bias", "crebs_vco", "crebs_buf", "crebs_cp"]
DECKS = spice.ROOT / "benches" / "decks"
RING_DECK = DECKS / "jitter_ring.sp"
STAGE_DECK = DECKS / "jitter_stage.sp"
PUMP_DECK = DECKS / "jitter_pump.sp"
RING_WAVES = ["ck", "n1", "n2", "n3", "vp", "ib", "iring", "ibuffer", "ibias"]

# Ring transient: settle, a quiet stretch for the period and the bias points, then the kicks
POINTS_PER_CYCLE = 200
SETTLE_CYCLES = 5
QUIET_CYCLES = 5
KICKS = 20
KICK_SPACING = 2.5 + 1 / KICKS
RECOVERY_CYCLES = 1.5
TAIL_CYCLES = 1.1
CHECK_CYCLES = 3
KICK_CHARGE = 2e-15
KICK_EDGE = 1e-12
KICK_WIDTH = 3 * KICK_EDGE
LINEARITY = 0.05
FREQUENCY_TOLERANCE = 0.02

# Stage noise at points of one quiet cycle
BIAS_POINTS = 16
FLICKER_FLOOR = 1e-6

# The operating point at a held bias point can end on a singular matrix inside a bank capacitor and
# leave a solution with no physical current (3.7e45 A at ss, N = 20, band 1). Such a point is solved
# again with gmin stepping from the start, and fails if that gives no physical current either.
STAGE_SOLVES = ("rshunt=1e11", "rshunt=1e11 noopiter")
STAGE_CURRENT_LIMIT = 10.0

# Analysis grid over the integration band
GRID_PER_DECADE = 40

# The current-path bench's spectrum starts at 100 kHz. Below it the density is extended at its
# lowest decade's slope, but never flatter than flicker, which errs high. The loop suppresses the
# ring's noise by about 60 dB at 100 kHz and more below.
FLICKER_SLOPE = -0.5
LOWEST_DECADE = 10.0


@dataclass
class RingRun:
    period: float
    kick_phases: numpy.ndarray
    sensitivity: numpy.ndarray
    check_phase: float
    check_sensitivity: float
    bias_phases: numpy.ndarray
    bias: list
    vp: float
    ib: float
    supply_a: float
    buffer_a: float = 0.0
    bias_a: float = 0.0
    vdd: float = 0.0

    @property
    def ring_power_w(self):
        """The ring cell's own power, without its output buffer and bias cell."""
        return self.vdd * (self.supply_a - self.buffer_a)

    @property
    def supply_power_w(self):
        """Power of the ring, its output buffer and its bias cell together."""
        return self.vdd * (self.supply_a + self.bias_a)


def kick_source(times, charges, edge=KICK_EDGE):
    """Current source into the observed ring node: a trapezoid of edge rise, top and fall for each kick."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        start = time - 1.5 * edge
        current = charge / (2 * edge)
        points.append(f"{start:.9e} 0 {start + edge:.9e} {current:.6g} {start + 2 * edge:.9e} {current:.6g} "
                      f"{start + 3 * edge:.9e} 0")
    return "ikick 0 xvco.n2 pwl(" + "\n+ ".join(points) + ")\n"


def kick_schedule(period):
    """Kick times and charges: KICKS kicks KICK_SPACING cycles apart, which visits every 1/KICKS of the
    cycle once, then the last kick's phase again, whole cycles later, at twice the charge."""
    first = (SETTLE_CYCLES + QUIET_CYCLES + 0.5) * period
    times = [first + index * KICK_SPACING * period for index in range(KICKS)]
    times.append(times[-1] + CHECK_CYCLES * period)
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE]
    return numpy.array(times), numpy.array(charges)


def quiet_cycle(rises, period, first_kick, settled):
    """Start of the last whole cycle before the first kick, a rising edge after settling."""
    chosen = rises[(rises >= settled) & (rises + period < first_kick - KICK_WIDTH)]
    if chosen.size == 0:
        raise jitter.JitterError("no whole quiet cycle before the first kick")
    return chosen[-1]


def bias_points(waves, start, period, count=BIAS_POINTS):
    """Node voltages of the ring at count points of the cycle from start."""
    times = start + period * numpy.arange(count) / count
    points = []
    for time in times:
        points.append({name: float(numpy.interp(time, waves["time"], waves[name]))
                       for name in ("n1", "n2", "n3", "vp", "ib")})
    return 2 * math.pi * numpy.arange(count) / count, points


def linearity_error(run):
    """Distance of the doubled kick's sensitivity from the single kicks' at its phase, over their largest."""
    grid = numpy.array([run.check_phase])
    single = jitter.periodic(run.kick_phases, run.sensitivity, grid)[0]
    return abs(run.check_sensitivity - single) / numpy.max(numpy.abs(run.sensitivity))


def ring_kicks(folder, corner, band, vtune, n):
    """Phase sensitivity of ring node n2 from charge kicks in one transient, and the quiet cycle's bias points."""
    # kick the ring at the locked point
    nominal = 1 / (n * dynamics.REFERENCE_HZ)
    times, charges = kick_schedule(nominal)
    stop = times[-1] + (RECOVERY_CYCLES + TAIL_CYCLES) * nominal
    (Path(folder) / "kicks.spice").write_text(kick_source(times, charges))
    (Path(folder) / "jitter_ring.txt").unlink(missing_ok=True)
    params = {"code": band, "vt": f"{vtune:.6g}", "tstop": f"{stop:.6g}", "tstep": f"{nominal / POINTS_PER_CYCLE:.4g}"}
    spice.run(RING_DECK, folder, params, name="jitter_ring", expect=("t_end", "t_stop"))
    waves = spice.read_wrdata(Path(folder) / "jitter_ring.txt", RING_WAVES)

    # read the sensitivity from the edges of ck
    level = corner.vdd / 2
    rises = measure.crossings(waves["time"], waves["ck"], level, "rise")
    falls = measure.crossings(waves["time"], waves["ck"], level, "fall")
    settled = SETTLE_CYCLES * nominal
    phases, sensitivity, period = jitter.kick_sensitivity(rises, falls, times, charges, settled, RECOVERY_CYCLES,
                                                          KICK_WIDTH)
    frequency = 1 / period
    if abs(frequency / (n * dynamics.REFERENCE_HZ) - 1) > FREQUENCY_TOLERANCE:
        raise jitter.JitterError(f"band {band} at {vtune:.4f} V runs at {frequency / 1e9:.4f} GHz, "
                                 f"not N = {n}'s {n * dynamics.REFERENCE_HZ / 1e9:.3f} GHz")
    jitter.check_sensitivity(phases[:-1], sensitivity[:-1])

    # take the bias points and mean levels from the quiet cycles
    start = quiet_cycle(rises, period, times[0], settled)
    bias_phases, points = bias_points(waves, start, period)
    quiet = (waves["time"] >= settled) & (waves["time"] <= start + period)
    span = waves["time"][quiet][-1] - waves["time"][quiet][0]
    mean = {name: float(numpy.trapezoid(waves[name][quiet], waves["time"][quiet]) / span) for name in ("vp", "ib")}
    supply, buffer, bias = (float(numpy.trapezoid(waves[name][quiet], waves["time"][quiet]) / span) * sign
                            for name, sign in (("iring", -1), ("ibuffer", 1), ("ibias", -1)))
    if not 0 <= buffer < supply or bias < 0:
        raise measure.MeasureError(f"ring supply {supply * 1e3:.4g} mA, buffer {buffer * 1e3:.4g} mA and bias "
                                   f"{bias * 1e3:.4g} mA make no running ring")
    run = RingRun(period=period, kick_phases=phases[:-1], sensitivity=sensitivity[:-1], check_phase=phases[-1],
                  check_sensitivity=sensitivity[-1], bias_phases=bias_phases, bias=points, vp=mean["vp"],
                  ib=mean["ib"], supply_a=supply, buffer_a=buffer, bias_a=bias, vdd=corner.vdd)

    # check that the doubled kick reads the same sensitivity
    error = linearity_error(run)
    if error > LINEARITY:
        raise jitter.JitterError(f"the doubled kick's sensitivity is {error * 100:.1f}% of the largest away from "
                                 f"the single kicks', more than {LINEARITY * 100:g}%: the kicks are not small")
    spice.progress(f"N {n}: ring at {frequency / 1e9:.4f} GHz, vp {run.vp:.4f} V, {supply * 1e3:.3f} mA "
                   f"(buffer {buffer * 1e3:.3f} mA, bias cell {bias * 1e3:.3f} mA besides), "
                   f"sensitivity {numpy.min(sensitivity) / 1e12:.2f} to {numpy.max(sensitivity) / 1e12:.2f} rad/pC, "
                   f"doubled kick within {error * 100:.1f}%")
    return run


def read_noise_raw(path):
    """Frequencies, total output density and each device's flicker density from an ASCII noise raw file."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"noise output {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"noise output {path} is garbled: {error}") from error
    if len(values) != count * points or points < 2:
        raise measure.MeasureError(f"noise output {path} holds {len(values)} values, {count * points} expected")
    data = numpy.array(values).reshape(points, count)
    if not numpy.all(numpy.isfinite(data)):
        raise measure.MeasureError(f"noise output {path} holds a value that is not finite")
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise measure.MeasureError(f"noise output {path} has no {needed}")
    flicker = {name[:-len("_1overf")]: data[:, names.index(name)] for name in names if name.endswith("_1overf")}
    if not flicker:
        raise measure.MeasureError(f"noise output {path} has no device flicker densities")
    return data[:, names.index("frequency")], data[:, names.index("onoise_spectrum")], flicker


def split_noise(total, flicker):
    """White power density (A^2/Hz) left when every device's flicker is taken from the total."""
    flicker_power = sum(value ** 2 for value in flicker.values())
    return numpy.maximum(total ** 2 - flicker_power, 0.0), flicker_power


def stage_run(folder, params, index, limit):
    """One stage noise run, solved again when its operating point carries more than limit (A) into n2."""
    for options in STAGE_SOLVES:
        (Path(folder) / "stage_options.spice").write_text(f".options {options}\n")
        (Path(folder) / "jitter_stage.raw").unlink(missing_ok=True)
        figures = spice.run(STAGE_DECK, folder, params, name="jitter_stage", expect=("idc", "points"))
        if abs(figures["idc"]) <= limit:
            return figures
        spice.progress(f"bias point {index}: the operating point with options {options} drives "
                       f"{figures['idc']:.3g} A into n2, more than {limit * 1e3:.3g} mA")
    raise measure.MeasureError(f"bias point {index}: no operating point with a physical current into n2")


def stage_noise(folder, band, vtune, run):
    """White density and each device's flicker density into n2 at every bias point of the cycle."""
    spectra, whites = [], []
    frequency = None
    for index, point in enumerate(run.bias):
        params = {"code": band, "vt": f"{vtune:.6g}", "vib": f"{run.ib:.6g}", "vpop": f"{point['vp']:.6g}",
                  "vn1": f"{point['n1']:.6g}", "vn2": f"{point['n2']:.6g}", "vn3": f"{point['n3']:.6g}"}
        figures = stage_run(folder, params, index, STAGE_CURRENT_LIMIT * run.supply_a)
        found, total, flicker = read_noise_raw(Path(folder) / "jitter_stage.raw")
        if int(figures["points"]) != found.size:
            raise measure.MeasureError(f"stage noise run reports {figures['points']:g} points, the file holds {found.size}")
        if frequency is None:
            frequency = found
        elif found.shape != frequency.shape or numpy.any(found != frequency):
            raise measure.MeasureError(f"bias point {index} gave other noise frequencies")
        white, _ = split_noise(total, flicker)
        whites.append(white)
        spectra.append(flicker)

    # keep the devices whose flicker reaches n2
    names = sorted(spectra[0])
    if any(sorted(item) != names for item in spectra):
        raise measure.MeasureError("the bias points name different devices")
    largest = max(float(numpy.max(item[name])) for item in spectra for name in names)
    kept = [name for name in names if max(float(numpy.max(item[name])) for item in spectra) > FLICKER_FLOOR * largest]
    flicker = numpy.array([[item[name] for item in spectra] for name in kept])
    spice.progress(f"stage noise at {len(run.bias)} bias points, flicker from {', '.join(kept)}")
    return frequency, numpy.array(whites), flicker


def extend_down(frequency, density, low):
    """Density extended below its first frequency to low as a power law (see FLICKER_SLOPE)."""
    if frequency[0] <= low:
        return frequency, density
    decade = frequency <= frequency[0] * LOWEST_DECADE
    if decade.sum() < 2:
        raise measure.MeasureError("the current-path spectrum has too few points in its lowest decade")
    slope = numpy.polyfit(numpy.log(frequency[decade]), numpy.log(density[decade]), 1)[0]
    slope = min(slope, FLICKER_SLOPE)
    return (numpy.concatenate([[low], frequency]),
            numpy.concatenate([[density[0] * (low / frequency[0]) ** slope], density]))


def current_noise(folder, band, vtune, run):
    """Fractional noise density of the ring's current from the current-path bench's deck at the locked point."""
    (Path(folder) / "ringnoise.txt").unlink(missing_ok=True)
    figures = spice.run(ringnoise.DECK, folder, {"code": band, "vt": f"{vtune:.6g}", "vpop": f"{run.vp:.6g}"},
                        name="ringnoise", may_fail=("gmin stepping failed",), expect=("idc", "points"))
    frequency, density = ringnoise.read_spectrum(Path(folder) / "ringnoise.txt")
    if int(figures["points"]) != frequency.size:
        raise measure.MeasureError(f"noise run reports {figures['points']:g} points, the file holds {frequency.size}")
    current = figures["idc"]
    if not ringnoise.SHARE[0] * run.supply_a <= current <= ringnoise.SHARE[1] * run.supply_a:
        raise measure.MeasureError(f"held header current {current * 1e3:.3f} mA does not match the running ring's "
                                   f"{run.supply_a * 1e3:.3f} mA")
    frequency, density, current = ringnoise.check_spectrum(frequency, density, current)
    frequency, density = extend_down(frequency, density, jitter.BAND_HZ[0])
    fractional = density / current
    spice.progress(f"ring current {current * 1e3:.3f} mA, fractional noise "
                   f"{ringnoise.interpolate(frequency, fractional, 1e6)[0] * 1e9:.2f} ppb/rtHz at 1 MHz")
    return frequency, fractional


def pump_noise(folder, code, vtune):
    """White and flicker power density (A^2/Hz) of the pump's output current with up and down on."""
    (Path(folder) / "jitter_pump.raw").unlink(missing_ok=True)
    figures = spice.run(PUMP_DECK, folder, {"code": code, "vt": f"{vtune:.6g}"}, name="jitter_pump",
                        may_fail=("gmin stepping failed",), expect=("idc", "points"))
    frequency, total, flicker = read_noise_raw(Path(folder) / "jitter_pump.raw")
    if int(figures["points"]) != frequency.size:
        raise measure.MeasureError(f"pump noise run reports {figures['points']:g} points, the file holds {frequency.size}")
    white, flicker_power = split_noise(total, flicker)
    spice.progress(f"pump code {code}: {numpy.sqrt(white[-1]) * 1e12:.2f} pA/rtHz white, net "
                   f"{figures['idc'] * 1e9:.1f} nA with up and down on")
    return frequency, white, flicker_power


def analysis_grid(band=jitter.BAND_HZ, per_decade=GRID_PER_DECADE):
    low, high = (math.log10(edge) for edge in band)
    return numpy.logspace(low, high, int(round((high - low) * per_decade)) + 1)


def on_grid(frequency, values, grid):
    """Spectra (frequency along the last axis) at the grid's frequencies, linear in log frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"a spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                                   f"{grid[0]:g} to {grid[-1]:g} Hz")
    values = numpy.asarray(values, dtype=float)
    flat = values.reshape(-1, values.shape[-1])
    found = numpy.array([numpy.interp(numpy.log(grid), numpy.log(frequency), row) for row in flat])
    return found.reshape(values.shape[:-1] + (grid.size,))


@dataclass
class RingSources:
    n: int
    band: int
    vtune: float
    white: numpy.ndarray
    flicker: numpy.ndarray
    bias: numpy.ndarray
    ring_hz: float = None
    ring_power_w: float = None
    supply_power_w: float = None


def ring_sources(folder, corner, n, band, vtune):
    """Free-running phase noise of the ring's stages and current path on the analysis grid, from every
    ring run at one band and vtune."""
    spice.progress(f"jitter at N {n}: ring runs at band {band}, vtune {vtune:.4f} V")
    run = ring_kicks(folder, corner, band, vtune, n)
    frequency, white, flicker = stage_noise(folder, band, vtune, run)
    current_frequency, fractional = current_noise(folder, band, vtune, run)
    grid = analysis_grid()
    ring_white, ring_flicker = jitter.stage_phase_noise(grid, run.kick_phases, run.sensitivity, run.bias_phases,
                                                        on_grid(frequency, white, grid),
                                                        on_grid(frequency, flicker, grid))
    bias = jitter.current_phase_noise(grid, on_grid(current_frequency, fractional, grid), n * dynamics.REFERENCE_HZ)
    return RingSources(n, band, vtune, ring_white, ring_flicker, bias, 1 / run.period, run.ring_power_w,
                       run.supply_power_w)


def estimate(folder, corner, fit, ring, code, vtune):
    """The jitter estimate at one trimmed setting: the pump's run at its code, then the loop's transfer functions."""
    folder = Path(folder) / f"code{code}"
    spice.prepare(folder, CELLS, corner)
    frequency, pump_white, pump_flicker = pump_noise(folder, code, vtune)
    grid = analysis_grid()
    on_fraction = fit.pfd_reset_s / dynamics.REFERENCE_PERIOD
    pump = jitter.pump_current_noise(on_grid(frequency, pump_white, grid), on_grid(frequency, pump_flicker, grid),
                                     on_fraction)
    up, down = fit.pump_current(code, vtune)
    loop = {"icp_a": (up + down) / 2, "kvco_hz_per_v": fit.ring_gain(ring.band, vtune), "r": fit.r_ohm,
            "c1": fit.c1_f, "c2": fit.c2_f}
    setting = {"n": ring.n, "band": ring.band, "code": code, "vtune": vtune}
    result = jitter.estimate(grid, setting, loop, ring.white, ring.flicker, ring.bias, pump, fit.temp)
    result.ring_hz, result.ring_power_w, result.supply_power_w = ring.ring_hz, ring.ring_power_w, ring.supply_power_w
    parts = ", ".join(f"{name} {result.jitter_s[name] * 1e12:.3f}" for name in jitter.SOURCES)
    spice.progress(f"N {ring.n}, code {code}: {result.total_s * 1e12:.3f} ps rms ({parts} ps), "
                   f"Icp {loop['icp_a'] * 1e6:.2f} uA, Kvco {loop['kvco_hz_per_v'] / 1e9:.3f} GHz/V, "
                   f"pump on {on_fraction * 100:.2f}% of the period")
    return result


def estimates(folder, corner, fit, settings):
    """Estimates at every trimmed setting {(n, band, code): vtune}.

    Trims that differ only in the pump code share the ring's runs, made at the first one's vtune,
    because the locked vtune is set by N and the band alone.
    """
    if not settings:
        raise jitter.JitterError("no trimmed setting to estimate the jitter at")
    found = []
    rings = {}
    for (n, band, code), vtune in sorted(settings.items()):
        if (n, band) not in rings:
            ring_folder = Path(folder) / f"n{n}_band{band}"
            spice.prepare(ring_folder, CELLS, corner)
            rings[(n, band)] = (ring_folder, ring_sources(ring_folder, corner, n, band, vtune))
        ring_folder, ring = rings[(n, band)]
        found.append(estimate(ring_folder, corner, fit, ring, code, vtune))
    return found


FIGURE_NAMES = {"ring": "jitter_ring_ps", "flicker": "jitter_flicker_ps", "bias": "jitter_bias_ps",
                "pump": "jitter_pump_ps", "filter": "jitter_filter_ps", "reference": "jitter_ref_ps"}


FOM_N = 20


def merit(result, temp_c):
    """The free-running ring's L at 1 MHz and its FoM, the thermal bound, and the jitter FoM at one trim."""
    ring_dbc = jitter.ssb_dbc(result.freq, result.ring_ssb)
    return {"ring_pn_1mhz_dbc": ring_dbc,
            "ring_fom_db": jitter.oscillator_fom_db(ring_dbc, result.ring_hz, result.ring_power_w),
            "ring_fom_bound_db": jitter.ring_fom_bound_db(temp_c),
            "jitter_fom_db": jitter.jitter_fom_db(result.total_s, result.supply_power_w)}


def figures(estimates, temp_c):
    """The model bench's jitter figures: the worst estimate's parts, and the figures of merit at N = 20."""
    worst = jitter.worst(estimates)
    found = {"jitter_ps": worst.total_s * 1e12, "jitter_n": worst.n}
    found.update({FIGURE_NAMES[name]: worst.jitter_s[name] * 1e12 for name in jitter.SOURCES})

    # report every trim, then take the worst at 5 GHz
    for result in estimates:
        values = merit(result, temp_c)
        spice.progress(f"N {result.n}, code {result.code}: ring at {result.ring_hz / 1e9:.4f} GHz and "
                       f"{result.ring_power_w * 1e3:.3f} mW, L(1 MHz) {values['ring_pn_1mhz_dbc']:.2f} dBc/Hz free-running, "
                       f"FoM {values['ring_fom_db']:.2f} dB against {values['ring_fom_bound_db']:.2f} dB; "
                       f"{result.total_s * 1e12:.3f} ps on {result.supply_power_w * 1e3:.3f} mW of ring, buffer and "
                       f"bias, jitter FoM {values['jitter_fom_db']:.2f} dB")
    chosen = [result for result in estimates if result.n == FOM_N]
    if not chosen:
        raise jitter.JitterError(f"no estimate at N = {FOM_N} for the figures of merit")
    found.update(merit(max(chosen, key=lambda result: result.total_s), temp_c))
    return found


LABELS = {"ring": "ring stages, white", "flicker": "ring stages, flicker", "bias": "ring current path",
          "pump": "pump and its bias", "filter": "filter resistor", "reference": "reference (-150 dBc/Hz)"}


def plot(result, corner, path):
    """L(f) of every source and in total, in dBc/Hz."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.5), dpi=100)
    for name in jitter.SOURCES:
        axes.semilogx(result.freq, 10 * numpy.log10(result.ssb[name]), linewidth=0.9, label=LABELS[name])
    axes.semilogx(result.freq, 10 * numpy.log10(result.total_ssb()), color="black", linewidth=1.4, label="total")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Estimate at {corner}, N = {result.n}, band {result.band}: {result.total_s * 1e12:.2f} ps rms\n"
                   "model loop, schematic sensitivity and .noise", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    spice.progress(f"wrote {path}")
