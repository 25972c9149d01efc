"""Tests of the DAC bench's bit weights."""

from pathlib import Path

import numpy
import pytest

from benches import dac
from model import fit
import spice


def weights(unit=1.25e-6, levels=13):
    return numpy.array([[unit * (1 << bit)] * levels for bit in range(fit.PUMP_BITS)])


def test_exact_bits_have_no_error():
    volts = fit.pump_grid(0.70)
    errors, inside = dac.bit_errors(weights(levels=volts.size), volts)
    assert dac.worst(errors) == pytest.approx(0, abs=1e-9)
    assert inside[0] == pytest.approx(0.20) and inside[-1] == pytest.approx(0.50)


def test_swapped_top_bits_are_seen():
    volts = fit.pump_grid(0.70)
    bits = weights(levels=volts.size)
    bits[[4, 5]] = bits[[5, 4]]
    errors, _ = dac.bit_errors(bits, volts)
    print("bit errors with bits 4 and 5 swapped:", errors[:, 0])
    assert errors[4, 0] == pytest.approx(100) and errors[5, 0] == pytest.approx(-50)
    assert dac.worst(errors) == pytest.approx(100)


def test_scale_alone_is_no_error():
    volts = fit.pump_grid(0.665)
    errors, _ = dac.bit_errors(weights(unit=0.9e-6, levels=volts.size), volts)
    assert dac.worst(errors) == pytest.approx(0, abs=1e-9)


def test_dead_bit_or_wrong_shape_fails():
    volts = fit.pump_grid(0.70)
    bits = weights(levels=volts.size)
    bits[2] = 0
    with pytest.raises(dac.BenchError):
        dac.bit_errors(bits, volts)
    with pytest.raises(dac.BenchError):
        dac.bit_errors(weights(levels=volts.size - 1), volts)


def test_bench_makes_every_run_it_reads(tmp_path, monkeypatch, capsys):
    # Record every ngspice run and every file created under build/ while the bench runs
    build = spice.ROOT / "build"
    before = set(build.rglob("*"))
    made = []
    simulate = spice.simulate

    def recorded(path, name, timeout=None):
        made.append(Path(path).resolve())
        return simulate(path, name, timeout)

    monkeypatch.setattr(spice, "simulate", recorded)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    folder = tmp_path / "dac"
    assert dac.main(["--corner", "tt", "--folder", str(folder)]) == 0
    printed = spice.parse_figures(capsys.readouterr().out)
    print(f"{len(made)} ngspice runs, bit_error_pct {printed.get('bit_error_pct')}")

    # Each pump code's sweep ran here, in the bench's own folder
    codes = fit.PUMP_WEIGHT_CODES + fit.PUMP_SHARED_CODES + fit.PUMP_CHECK_CODES
    assert "bit_error_pct" in printed
    assert len(made) >= len(codes)
    assert all(path.is_relative_to(folder.resolve()) for path in made)
    assert (folder / "fit" / "pump" / "pump_up.txt").is_file()
    after = set(build.rglob("*"))
    assert after == before
