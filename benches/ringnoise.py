"""CREBS ring current noise bench."""

import argparse
import sys
from pathlib import Path

import numpy

from benches import measure, spice

CELLS = ["crebs_bias", "crebs_vco"]
OP_DECK = spice.ROOT / "benches" / "decks" / "ringnoise_op.sp"
DECK = spice.ROOT / "benches" / "decks" / "ringnoise.sp"

# Band nearest 5 GHz at mid-window at tt, held at every corner
CODE = 3
BAND = (1e6, 125e6)
REPORT = (1e6, 10e6, 100e6)
SETTLED = 4e-9


def worst_fraction(frequency, density, current, band=BAND):
    """Largest noise density over the band as a fraction of the DC current, and where it lies."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and density must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise measure.MeasureError("noise spectrum holds a value that is not finite")
    if numpy.any(density < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise measure.MeasureError("noise spectrum is garbled")
    if not numpy.isfinite(current) or current <= 0:
        raise measure.MeasureError(f"DC current {current} is not a positive current")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise measure.MeasureError("noise spectrum does not cover the band")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise measure.MeasureError("noise spectrum has fewer than two points in the band")
    index = numpy.argmax(density[inside])
    return density[inside][index] / current, frequency[inside][index]


def fraction_at(frequency, density, current, at):
    """Noise density at one frequency, by log interpolation, as a fraction of the current."""
    return numpy.interp(numpy.log10(at), numpy.log10(frequency), density) / current


def operating_point(folder, corner):
    """Mean supply voltage and current of the running ring over its last nanoseconds."""
    spice.run(OP_DECK, folder, {"code": CODE}, name="ringnoise_op", expect=("t_end", "t_stop"))
    waves = spice.read_wrdata(Path(folder) / "ringnoise_op.txt", ["vp", "iring"])
    late = waves["time"] >= waves["time"][-1] - SETTLED
    if late.sum() < 10:
        raise measure.MeasureError("operating-point run holds too few settled points")
    return float(waves["vp"][late].mean()), float(-waves["iring"][late].mean())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner or "tt")
    folder = spice.bench_folder("ringnoise", corner, args.folder)
    spice.progress(f"ring current noise at {corner.name}, band {CODE}, vtune vdd/2, in {folder}")
    spice.prepare(folder, CELLS, corner)

    try:
        # find the running ring's supply voltage
        vp, running = operating_point(folder, corner)
        spice.progress(f"running ring: vp {vp:.4f} V, {running * 1e3:.3f} mA from its supply")

        # hold vp there and read the header's current noise
        figures = spice.run(DECK, folder, {"code": CODE, "vpop": f"{vp:.6g}"}, name="ringnoise",
                            expect=("idc", "t_end", "t_stop"))
        current = abs(figures["idc"])
        data = numpy.loadtxt(Path(folder) / "ringnoise.txt", ndmin=2)
        if data.shape[1] != 2:
            raise measure.MeasureError(f"noise output has {data.shape[1]} columns, 2 expected")
        frequency, density = data[:, 0], data[:, 1]
        worst, where = worst_fraction(frequency, density, current)
    except (spice.SpiceError, measure.MeasureError, ValueError, OSError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    spice.progress(f"header current {current * 1e3:.3f} mA, worst {worst * 1e9:.1f} ppb/rtHz at "
                   f"{where / 1e6:.2f} MHz")
    spice.figure("current_noise_ppb", worst * 1e9)
    spice.figure("current_ua", current * 1e6)
    for at in REPORT:
        spice.figure(f"noise_{at / 1e6:g}mhz_ppb", fraction_at(frequency, density, current, at) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
