"""Pump DAC bit weight bench."""

import argparse
import sys
from pathlib import Path

import numpy

import spice
from model import fit
from spice import measure

CELLS = ["crebs_bias", "crebs_cp", "crebs_lf"]
FULL_SCALE = (1 << fit.PUMP_BITS) - 1


class BenchError(RuntimeError):
    pass


def bit_errors(bits, volts, window=fit.WINDOW):
    """Each bit's weight against 2^k units, in percent, at every vtune of the window.

    The unit at a vtune is the sum of the bits' weights there over 63, so a bit that switches the
    wrong units shows as an error of its own and of the bit it swapped with, whatever the pump's
    scale at the corner.
    """
    bits = numpy.asarray(bits, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if bits.ndim != 2 or bits.shape != (fit.PUMP_BITS, volts.size):
        raise BenchError(f"bit weights of shape {bits.shape}, {fit.PUMP_BITS} bits at {volts.size} levels expected")
    inside = (volts >= window[0] - 1e-9) & (volts <= window[1] + 1e-9)
    if not inside.any():
        raise BenchError(f"no vtune level of the fit lies in {window[0]} to {window[1]} V")
    bits = bits[:, inside]
    if not numpy.all(numpy.isfinite(bits)) or numpy.any(bits <= 0):
        raise BenchError("a bit weight is not positive and finite, so a bit did not switch")
    unit = bits.sum(axis=0) / FULL_SCALE
    weights = (1 << numpy.arange(fit.PUMP_BITS))[:, None]
    return 100.0 * (bits / (weights * unit) - 1), volts[inside]


def worst(errors):
    return float(numpy.max(numpy.abs(errors)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner)
    folder = spice.bench_folder("dac", corner, args.folder)
    start = spice.cpu_seconds()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        spice.progress(f"corner {corner.name}, folder {folder}")

        # fit the pump by the model's own runs
        pump = fit.fit_corner(folder / "fit", corner, parts=["pump"], generator="benches.dac")
        figures = {}
        for side in ("up", "down"):
            errors, volts = bit_errors(getattr(pump, f"pump_{side}_bits"), pump.pump_vtune)
            spice.progress(f"{side} bit weights against 2^k units (%) at " + " ".join(f"{value:.2f}" for value in volts)
                           + " V")
            for bit, row in enumerate(errors):
                spice.progress(f"  bit {bit}: " + " ".join(f"{value:+7.2f}" for value in row))
            figures[f"{side}_bit_error_pct"] = worst(errors)
        figures["bit_error_pct"] = max(figures["up_bit_error_pct"], figures["down_bit_error_pct"])
    except (spice.SpiceError, measure.MeasureError, fit.FitError, BenchError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("cpu_s", spice.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
