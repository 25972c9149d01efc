"""CREBS ring current noise bench."""

import argparse
import sys
from pathlib import Path

import numpy

import spice
from spice import measure

CELLS = ["crebs_bias", "crebs_vco"]
OP_DECK = spice.ROOT / "benches" / "decks" / "ringnoise_op.sp"
DECK = spice.ROOT / "benches" / "decks" / "ringnoise.sp"

TARGET = 5e9
BAND = (1e6, 125e6)
REPORT = (1e6, 10e6, 100e6)
SETTLED = (6e-9, 10e-9)
MIN_POINTS = 20

# The held header carries the ring's current less what the squarer and ck stages and the tuning
# diode draw, so against the running ring's supply current it must land in this range.
SHARE = (0.55, 1.05)


def interpolate(frequency, density, at):
    """Density at frequencies inside the spectrum, interpolated on log-log axes."""
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if numpy.any(at < frequency[0]) or numpy.any(at > frequency[-1]):
        raise measure.MeasureError("a requested frequency lies outside the noise spectrum")
    if numpy.any(density <= 0):
        raise measure.MeasureError("noise density must be positive to interpolate on log axes")
    return numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(density)))


def check_spectrum(frequency, density, current):
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and density must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise measure.MeasureError("noise spectrum holds a value that is not finite")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise measure.MeasureError("noise spectrum frequencies must be positive and rise")
    if numpy.any(density <= 0):
        raise measure.MeasureError("noise spectrum holds a density that is not positive")
    current = float(current)
    if not numpy.isfinite(current) or current <= 0:
        raise measure.MeasureError(f"DC current {current} is not a positive current")
    return frequency, density, current


def worst_fraction(frequency, density, current, band=BAND):
    """Largest noise density over the band, edges included, over the DC current, and where it lies."""
    frequency, density, current = check_spectrum(frequency, density, current)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise measure.MeasureError("noise spectrum does not cover the band")
    inside = (frequency > band[0]) & (frequency < band[1])
    if inside.sum() < 2:
        raise measure.MeasureError("noise spectrum has fewer than two points inside the band")
    points = numpy.concatenate([[band[0]], frequency[inside], [band[1]]])
    values = numpy.concatenate([interpolate(frequency, density, band[0]), density[inside],
                                interpolate(frequency, density, band[1])])
    index = int(numpy.argmax(values))
    return float(values[index] / current), float(points[index])


def fraction_at(frequency, density, current, at):
    """Noise density at one frequency over the DC current."""
    frequency, density, current = check_spectrum(frequency, density, current)
    return float(interpolate(frequency, density, at)[0] / current)


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata noise file."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"noise output {path} is missing")
    if not path.read_text().strip():
        raise measure.MeasureError(f"noise output {path} is empty")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"noise output {path} is garbled: {error}") from error
    if data.shape[1] != 2:
        raise measure.MeasureError(f"noise output {path} has {data.shape[1]} columns, 2 expected")
    if data.shape[0] < MIN_POINTS:
        raise measure.MeasureError(f"noise output {path} has {data.shape[0]} points, {MIN_POINTS} expected")
    return data[:, 0], data[:, 1]


def nearest_code(frequency_of, target=TARGET):
    """Band code nearest the target, found MSB first as the band search does; frequency_of(code) in Hz."""
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency_of(code | bit) >= target:
            code |= bit
    if code == 15:
        return code
    above = frequency_of(code)
    below = frequency_of(code + 1)
    return code if abs(above - target) <= abs(below - target) else code + 1


def running_ring(folder, corner, code):
    """Frequency, mean supply node voltage and mean supply current of the running ring at a code."""
    spice.run(OP_DECK, folder, {"code": code}, name="ringnoise_op", expect=("t_end", "t_stop"))
    waves = spice.read_wrdata(Path(folder) / "ringnoise_op.txt", ["ck", "vp", "iring"])
    time = waves["time"]
    late = (time >= SETTLED[0]) & (time <= SETTLED[1])
    if late.sum() < 100:
        raise measure.MeasureError(f"code {code}: too few points between {SETTLED[0]:g} and {SETTLED[1]:g} s")
    frequency = measure.frequency(time[late], waves["ck"][late], corner.vdd / 2)
    span = time[late][-1] - time[late][0]
    vp = numpy.trapezoid(waves["vp"][late], time[late]) / span
    supply = -numpy.trapezoid(waves["iring"][late], time[late]) / span
    if not 0 < vp < corner.vdd or supply <= 0:
        raise measure.MeasureError(f"code {code}: vp {vp:.4g} V and supply {supply:.4g} A make no ring")
    return frequency, float(vp), float(supply)


def header_noise(folder, code, vp):
    """DC header current and its output noise spectrum with vp held."""
    figures = spice.run(DECK, folder, {"code": code, "vpop": f"{vp:.6g}"}, name="ringnoise",
                        may_fail=("gmin stepping failed",), expect=("idc", "points"))
    frequency, density = read_spectrum(Path(folder) / "ringnoise.txt")
    if int(figures["points"]) != frequency.size:
        raise measure.MeasureError(f"noise run reports {figures['points']:g} points, the file holds {frequency.size}")
    return figures["idc"], frequency, density


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--code", type=int, default=None, help="hold this band code instead of searching")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner or "tt")
    folder = spice.bench_folder("ringnoise", corner, args.folder)
    spice.progress(f"ring current noise at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, vtune vdd/2, "
                   f"in {folder}")
    spice.prepare(folder, CELLS, corner)

    try:
        # find the band the loop uses for 5 GHz at mid window
        runs = {}

        def frequency_of(code):
            if code not in runs:
                runs[code] = running_ring(folder, corner, code)
                spice.progress(f"code {code:2d}: {runs[code][0] / 1e9:.3f} GHz, vp {runs[code][1]:.4f} V")
            return runs[code][0]

        if args.code is None:
            code = nearest_code(frequency_of)
        else:
            if not 0 <= args.code <= 15:
                raise measure.MeasureError(f"code {args.code} is not a band code")
            code = args.code
        frequency_of(code)
        frequency, vp, supply = runs[code]
        spice.progress(f"band {code} at {frequency / 1e9:.3f} GHz: vp {vp:.4f} V, "
                       f"{supply * 1e3:.3f} mA from the ring's supply")

        # hold vp there and read the header's current noise
        current, spectrum, density = header_noise(folder, code, vp)
        if not SHARE[0] * supply <= current <= SHARE[1] * supply:
            raise measure.MeasureError(f"held header current {current * 1e3:.3f} mA does not match the "
                                       f"running ring's {supply * 1e3:.3f} mA")
        worst, where = worst_fraction(spectrum, density, current)
        at = [fraction_at(spectrum, density, current, point) for point in REPORT]
    except (spice.SpiceError, measure.MeasureError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    spice.progress(f"header current {current * 1e3:.3f} mA, worst {worst * 1e9:.2f} ppb/rtHz at "
                   f"{where / 1e6:.2f} MHz")
    spice.figure("current_noise_ppb", worst * 1e9)
    spice.figure("current_ua", current * 1e6)
    for point, value in zip(REPORT, at):
        spice.figure(f"noise_{point / 1e6:g}mhz_ppb", value * 1e9)
    spice.figure("code", code)
    spice.figure("vp_v", vp)
    spice.progress(f"CPU {spice.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
