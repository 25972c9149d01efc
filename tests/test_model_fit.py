"""Tests of the block fits and their file."""

import json
import math
from pathlib import Path

import numpy
import pytest

import spice
from spice import measure
from model import fit as fitting
from model.fit import FitError

VDD = 0.70
STEP = 1e-12


def wave(time, transitions, edge=5e-12):
    """Rail-to-rail wave that starts low and toggles at each transition, with linear edges."""
    level = numpy.zeros_like(time)
    for index, when in enumerate(sorted(transitions)):
        ramp = numpy.clip((time - when) / edge, 0.0, 1.0)
        level = level + (ramp if index % 2 == 0 else -ramp)
    return VDD * level


# Filter

def test_filter_from_the_circuit_file():
    print("-- crebs_lf as drawn: 6.3 kOhm, 16 pF, 0.63 pF, and 1.2 times each at ss")
    text = (spice.ROOT / "circuits" / "crebs_lf.sp").read_text()
    assert fitting.filter_values(text, 1.0, 1.0) == pytest.approx((6.3e3, 16e-12, 0.63e-12))
    assert fitting.filter_values(text, 1.2, 0.8) == pytest.approx((7.56e3, 12.8e-12, 0.504e-12))


def test_filter_by_nodes_not_names():
    print("-- elements named and ordered otherwise, C2 split in two, plain numbers")
    text = (".subckt crebs_lf vt v1 gnd\nca gnd vt 0.3p\ncb vt gnd {0.33p*cscale}\n"
            "cbig v1 gnd 20p\nrz v1 vt {5k*rscale}\n.ends crebs_lf\n")
    assert fitting.filter_values(text, 2.0, 1.0) == pytest.approx((10e3, 20e-12, 0.63e-12))


@pytest.mark.parametrize("text, message", [
    (".subckt crebs_lf vtune vc1 vss\nr1 vtune vc1 6.3k\nc1 vc1 vss 16p\n.ends\n", "lacks"),
    (".subckt crebs_lf vtune vc1 vss\nr1 vtune vc1 6.3k\nc1 vc1 vss 16p\nc2 vtune vss 1p\nl1 vtune vss 1n\n.ends\n",
     "plain R or C"),
    (".subckt crebs_lf vtune vc1 vss\nr1 vtune vc1 {6.3k*wscale}\nc1 vc1 vss 16p\nc2 vtune vss 1p\n.ends\n",
     "product"),
    (".subckt crebs_cp vtune vc1 vss\n.ends\n", "no .subckt crebs_lf"),
])
def test_filter_garbled(text, message):
    print(f"-- {message}")
    with pytest.raises(FitError, match=message):
        fitting.filter_values(text, 1.0, 1.0)


def test_spice_numbers():
    names = {"rscale": 1.2, "cscale": 0.8}
    assert fitting.spice_number("{6.3k*rscale}", names) == pytest.approx(7560)
    assert fitting.spice_number("16p", names) == pytest.approx(16e-12)
    assert fitting.spice_number("1meg", names) == pytest.approx(1e6)
    assert fitting.spice_number("2.5e-12", names) == pytest.approx(2.5e-12)
    assert fitting.spice_number("{0.5p*cscale}", names) == pytest.approx(0.4e-12)


# Ring

def test_segment_frequencies():
    print("-- 3 GHz to 10 ns, then 4 GHz to 20 ns")
    time = numpy.arange(0.0, 20e-9, STEP)
    edges = list(numpy.arange(0.1e-9, 10e-9, 1 / 6e9)) + list(numpy.arange(10e-9 + 1 / 8e9, 20e-9, 1 / 8e9))
    ck = wave(time, edges)
    found = fitting.segment_frequencies(time, ck, VDD / 2, [9.9e-9, 19.9e-9], 1.5e-9)
    assert found == pytest.approx([3e9, 4e9], rel=2e-3)
    with pytest.raises(measure.MeasureError, match="outside"):
        fitting.segment_frequencies(time, ck, VDD / 2, [21e-9], 1.5e-9)


def test_slow_segment_is_read_over_the_wider_window():
    print("-- 1.6 GHz, whose 1.5 ns window may hold only two rising edges")
    time = numpy.arange(0.0, 10e-9, STEP)
    edges = list(numpy.arange(0.3e-9, 10e-9, 1 / 3.2e9))
    ck = wave(time, edges)
    with pytest.raises(measure.MeasureError, match="three or more"):
        fitting.segment_frequencies(time, ck, VDD / 2, [9.0e-9], 1.5e-9, widen=0.0)
    found = fitting.segment_frequencies(time, ck, VDD / 2, [9.0e-9], 1.5e-9)
    assert found == pytest.approx([1.6e9], rel=2e-3)


# Pump

def test_dac_interaction_recovered():
    print("-- bits with a 1% a bit slope, kappa 1000 /A, from codes 33 and 63")
    bits = numpy.array([[1.25e-6 * (1 << bit) * (1 + 0.01 * bit)] * 3 for bit in range(6)])
    kappa = numpy.array([800.0, 1000.0, 1500.0])
    measured = [fitting.dac_current(code, bits, kappa) for code in (33, 63)]
    assert fitting.fit_kappa(bits, (33, 63), measured) == pytest.approx(kappa, rel=1e-9)
    assert fitting.dac_current(16, bits, kappa) == pytest.approx(bits[4])
    total = bits[0] + bits[5]
    assert fitting.dac_current(33, bits, kappa) == pytest.approx(total - kappa * 2 * bits[0] * bits[5])


def test_half_bit_shows_in_every_code_that_holds_it():
    print("-- bit 4 built with 8 units of its 16")
    bits = numpy.array([[1.25e-6 * (1 << bit)] for bit in range(6)])
    half = bits.copy()
    half[4] /= 2
    kappa = numpy.zeros(1)
    for code in (16, 24, 48, 63):
        assert fitting.dac_current(code, bits, kappa) - fitting.dac_current(code, half, kappa) == pytest.approx(10e-6)
    for code in (8, 15, 33, 47):
        assert fitting.dac_current(code, bits, kappa) == pytest.approx(fitting.dac_current(code, half, kappa))


def test_sweep_file_checked(tmp_path):
    grid = numpy.array([0.05, 0.10, 0.15])
    good = tmp_path / "good.txt"
    good.write_text("0.05 1e-6\n0.10 2e-6\n0.15 3e-6\n")
    assert fitting.read_sweep(good, grid) == pytest.approx([1e-6, 2e-6, 3e-6])
    short = tmp_path / "short.txt"
    short.write_text("0.05 1e-6\n0.10 2e-6\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.05 1e-6\nx y\n0.15 3e-6\n")
    for path in (short, garbled, tmp_path / "none.txt"):
        with pytest.raises(FitError):
            fitting.read_sweep(path, grid)


def sweep_text(volts, current=lambda volt: 1e-6 * (1 + volt)):
    return "".join(f"{volt:.4f} {current(volt):.6e}\n" for volt in volts)


def test_fine_sweep_read_on_the_grid(tmp_path):
    print("-- a 10 mV sweep from 0.05 to 0.15 V gives its currents at 0.05, 0.10 and 0.15 V")
    grid = numpy.array([0.05, 0.10, 0.15])
    fine = tmp_path / "fine.txt"
    fine.write_text(sweep_text(0.05 + 0.01 * numpy.arange(11)))
    assert fitting.read_sweep(fine, grid, 0.01) == pytest.approx([1.05e-6, 1.10e-6, 1.15e-6])
    gapped = tmp_path / "gapped.txt"
    gapped.write_text(sweep_text(numpy.delete(0.05 + 0.01 * numpy.arange(11), 4)))
    shifted = tmp_path / "shifted.txt"
    shifted.write_text(sweep_text(0.06 + 0.01 * numpy.arange(11)))
    for path, step in ((fine, None), (fine, 0.002), (gapped, 0.01), (shifted, 0.01), (fine, 0.03)):
        with pytest.raises(FitError):
            fitting.read_sweep(path, grid, step)


class FakePump:
    """Stands in for spice.run on the pump deck: aborts or fails at the named sweep steps."""

    def __init__(self, aborts=(), fails=(), silent=False):
        self.aborts, self.fails, self.silent, self.steps = aborts, fails, silent, []

    def __call__(self, deck, folder, params, name, may_fail, expect):
        step = float(params["vstep"])
        self.steps.append(step)
        folder = Path(folder)
        if step in self.aborts:
            (folder / "pump.log").write_text('doAnalyses: DC:  Timestep too small;  vfix = 0.1\ndc simulation(s) aborted\n')
            raise spice.SpiceError("pump: ngspice exited 1")
        if step in self.fails:
            (folder / "pump.log").write_text("Error: unknown subckt: crebs_cp\n")
            raise spice.SpiceError("ngspice reported: Error: unknown subckt: crebs_cp")
        if self.silent:
            return {"t_end": 1.0}
        volts = float(params["vlow"]) + step * numpy.arange(int(round((float(params["vhigh"]) - float(params["vlow"])) / step)) + 1)
        (folder / "pump_up.txt").write_text(sweep_text(volts))
        (folder / "pump_dn.txt").write_text(sweep_text(volts, lambda volt: 2e-6 * (1 - volt)))
        (folder / "pump.log").write_text("t_end = 1\n")
        return {"t_end": 1.0}


def test_aborted_sweep_runs_again_finer(tmp_path, monkeypatch):
    print("-- a sweep aborted at 10 mV is run again at 2 mV, and an abort at 2 mV or any other failure is raised")
    grid = numpy.array([0.05, 0.10, 0.15])
    fake = FakePump(aborts=(0.01,))
    monkeypatch.setattr(spice, "run", fake)
    up, down = fitting.sweep_pump(tmp_path, 16, grid)
    assert fake.steps == [0.01, 0.002]
    assert up == pytest.approx([1.05e-6, 1.10e-6, 1.15e-6])
    assert down == pytest.approx([1.90e-6, 1.80e-6, 1.70e-6])

    fake = FakePump()
    monkeypatch.setattr(spice, "run", fake)
    fitting.sweep_pump(tmp_path, 16, grid)
    assert fake.steps == [0.01]

    fake = FakePump(aborts=(0.01, 0.002))
    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(spice.SpiceError):
        fitting.sweep_pump(tmp_path, 16, grid)
    assert fake.steps == [0.01, 0.002]

    fake = FakePump(fails=(0.01,))
    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(spice.SpiceError):
        fitting.sweep_pump(tmp_path, 16, grid)
    assert fake.steps == [0.01]


def test_sweep_files_of_an_earlier_run_never_read(tmp_path, monkeypatch):
    print("-- a run that writes no sweep files fails, though an earlier code left its files behind")
    grid = numpy.array([0.05, 0.10, 0.15])
    monkeypatch.setattr(spice, "run", FakePump())
    fitting.sweep_pump(tmp_path, 16, grid)
    monkeypatch.setattr(spice, "run", FakePump(silent=True))
    with pytest.raises(FitError):
        fitting.sweep_pump(tmp_path, 32, grid)


# Detector

def rows(late, early, reset_late=80e-12, reset_early=84e-12):
    made = []
    for value in range(110, 200, 10):
        error = value * 1e-12
        made.append({"error": error, "flag": error > late, "reset": reset_late})
        made.append({"error": -error, "flag": error > early, "reset": reset_early})
    return made


def test_flag_thresholds_both_signs_both_orders():
    print("-- late 153 ps, early 147 ps: thresholds at the middle of 150/160 and 140/150")
    for made in (rows(153e-12, 147e-12), list(reversed(rows(153e-12, 147e-12)))):
        late, early = fitting.flag_thresholds(made)
        assert late == pytest.approx(155e-12)
        assert early == pytest.approx(145e-12)


def test_flag_threshold_outside_or_unordered_fails():
    with pytest.raises(FitError, match="outside"):
        fitting.flag_thresholds(rows(250e-12, 150e-12))
    made = rows(153e-12, 147e-12)
    made[0]["flag"] = True
    with pytest.raises(FitError, match="does not rise"):
        fitting.flag_thresholds(made)


def test_reset_and_skew_sign():
    print("-- dn on 80 ps for a late divider, up on 84 ps for an early one: up 4 ps longer")
    reset, skew = fitting.pfd_timing(rows(153e-12, 147e-12))
    assert reset == pytest.approx(82e-12)
    assert skew == pytest.approx(4e-12)
    _, skew = fitting.pfd_timing(rows(153e-12, 147e-12, 84e-12, 80e-12))
    assert skew == pytest.approx(-4e-12)


# Divider

def divider_waves(first, lag, offset, delay, flop, load=3, count=3, swallow=1, period=200e-12):
    """Waveforms of a divider with known counts: a search count from one release, divide mode from a second."""
    time = numpy.arange(0.0, 14e-9, STEP)
    ck = 0.118e-9 + period * numpy.arange(70)
    released = (1.2132e-9, 6.2132e-9)
    pck, tc, early = [], [], []

    def after(release, index):
        return ck[ck > release][index - 1]

    # search: pck rises every four edges from first, falls two edges later
    for step in range(load + 1):
        rise = first + 4 * step
        pck += [after(released[0], rise) + 30e-12, after(released[0], rise + 2) + 30e-12]
    launch = after(released[0], first + 4 * (load - 1) + lag)
    tc += [launch + delay, 5.0e-9]
    early.append(launch + delay + flop)

    # divide: one five-edge pck cycle a period, the first after the release
    ratio = 4 * count + swallow
    edge = first
    while edge < 2 * ratio + 12:
        length = 5 if (edge - first) % ratio == 0 else 4
        pck += [after(released[1], edge) + 30e-12, after(released[1], edge + 2) + 30e-12]
        edge += length
    for period_index in range(2):
        launch = after(released[1], ratio + offset + period_index * ratio)
        tc += [launch + delay, launch + delay + 0.8e-9]
    rst = [0.0, released[0], 5.0e-9, released[1]]
    return {"time": time, "ck": wave(time, numpy.concatenate([ck, ck + period / 2])),
            "pck": wave(time, pck), "tc": wave(time, tc), "early": wave(time, early), "rst": wave(time, rst)}


@pytest.mark.parametrize("first, lag, offset", [(2, 2, 0), (3, 0, 3)])
def test_divider_counts(first, lag, offset):
    print(f"-- first pck at edge {first}, terminal lag {lag}, divide offset {offset}, delays 80 and 70 ps")
    waves = divider_waves(first, lag, offset, 80e-12, 70e-12)
    found = fitting.divider_counts(waves, VDD / 2, 3, 3, 1)
    assert found["prescaler_first_edge"] == first
    assert found["terminal_lag_edges"] == lag
    assert found["divide_offset_edges"] == offset
    for name, value in (("search_delay_s", 80e-12), ("divider_delay_s", 80e-12), ("flop_delay_s", 70e-12)):
        assert found[name] == pytest.approx(value, abs=2e-12)


def test_divider_counting_wrong_fails():
    waves = divider_waves(2, 2, 0, 80e-12, 70e-12)
    with pytest.raises(FitError, match="ring edges a period"):
        fitting.divider_counts(waves, VDD / 2, 3, 3, 2)


# Hold divider

def test_settling_tau_both_directions():
    print("-- 5 ns down from 0.44 V to 0.26 V, 4 ns back up")
    time = numpy.arange(0.0, 80e-9, 20e-12)
    vc1 = numpy.where(time < 1e-9, 0.44, 0.26 + 0.18 * numpy.exp(-(time - 1e-9) / 5e-9))
    back = time >= 40e-9
    vc1[back] = 0.44 - (0.44 - vc1[back][0]) * numpy.exp(-(time[back] - 40e-9) / 4e-9)
    fall = fitting.settling_tau(time, vc1, 1e-9, 40e-9, 0.44, 0.26)
    rise = fitting.settling_tau(time, vc1, 40e-9, 80e-9, 0.26, 0.44)
    assert fall == pytest.approx(5e-9, rel=2e-3)
    assert rise == pytest.approx(4e-9, rel=2e-3)
    assert fitting.slower(fall, rise) == fitting.slower(rise, fall) == pytest.approx(5e-9, rel=2e-3)
    with pytest.raises(FitError):
        fitting.settling_tau(time, numpy.full_like(time, 0.44), 1e-9, 40e-9, 0.44, 0.26)


# Fit and its file

def test_linear_fit_reads_back():
    fit = fitting.linear_fit()
    assert fit.ring_hz(0, 0.35) == pytest.approx(5e9)
    assert fit.ring_gain(0, 0.35) == pytest.approx(4e9)
    assert fit.ring_hz(1, 0.35) == pytest.approx(0.93 * 5e9)
    assert fit.ring_hz(0.5, 0.35) == pytest.approx(0.5 * (5e9 + 0.93 * 5e9), rel=2e-3)
    assert fit.ring_hz(0, 0.1) == pytest.approx(fit.ring_hz(0, 0.2))
    assert fit.ring_gain(0, 0.1) == 0.0
    assert fit.vtune_for(0, 5.2e9) == pytest.approx(0.40)
    assert fit.pump_current(33, 0.35) == pytest.approx((41.25e-6, 41.25e-6))
    assert fit.pump_current(33, VDD) == pytest.approx((0.0, 41.25e-6))
    assert fit.tap_voltage(7) == pytest.approx(0.44)
    for call in (lambda: fit.ring_hz(16, 0.3), lambda: fit.pump_current(64, 0.3), lambda: fit.tap_voltage(8),
                 lambda: fit.vtune_for(0, 9e9)):
        with pytest.raises(FitError):
            call()


def test_json_round_trip(tmp_path):
    fit = fitting.linear_fit()
    path = tmp_path / "fit.json"
    fit.to_json(path)
    again = fitting.Fit.from_json(path)
    assert again.to_json() == fit.to_json()
    assert again.ring_hz(3, 0.3) == fit.ring_hz(3, 0.3)
    assert fitting.Fit.from_json(text=fit.to_json()).generator == "model.fit.linear_fit"


def edited(change):
    data = json.loads(fitting.linear_fit().to_json())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"),
    ("[1, 2]", "does not hold a fit"),
    (edited(lambda data: data.pop("c1_f")), "lacks c1_f"),
    (edited(lambda data: data.pop("tap_volts")), "lacks tap_volts"),
    (edited(lambda data: data.update(extra=1)), "unknown fields extra"),
    (edited(lambda data: data.update(parts=["ring", "noise"])), "names parts"),
    (edited(lambda data: data["ring_table_hz"].pop()), "ring_table_hz has shape"),
    (edited(lambda data: data["pump_up_bits"][2].__setitem__(0, "x")), "pump_up_bits is garbled"),
    (edited(lambda data: data["tap_volts"].__setitem__(3, math.nan)), "not finite"),
    (edited(lambda data: data.update(prescaler_first_edge=2.5)), "whole number"),
])
def test_garbled_fit_fails(text, message):
    print(f"-- {message}")
    with pytest.raises(FitError, match=message):
        fitting.Fit.from_json(text=text)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="missing"):
        fitting.Fit.from_json(tmp_path / "none.json")


def test_part_not_fitted():
    data = json.loads(fitting.linear_fit().to_json())
    data["parts"] = ["ring", "pump", "pfd", "divider"]
    fit = fitting.Fit.from_json(text=json.dumps(data))
    with pytest.raises(FitError, match="no hold part"):
        fit.tap_voltage(3)


def test_scaled_ring_leaves_the_original():
    fit = fitting.linear_fit()
    scaled = fitting.scale_ring(fit, 1.1)
    assert scaled.ring_hz(0, 0.35) == pytest.approx(5.5e9)
    assert fit.ring_hz(0, 0.35) == pytest.approx(5e9)


def test_stopped_run_is_run_again_at_a_finer_cap(tmp_path, monkeypatch):
    print("-- a time step too small at 5 ps runs again at 3 ps; any other failure is raised")
    tried = []

    def fake(deck, folder, params, name, expect, **options):
        tried.append(params["tmax"])
        if params["tmax"] == "5p":
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2e-09\n")
            raise spice.SpiceError("ngspice exited 1")
        return {"pfd.t_end": 1.0}

    monkeypatch.setattr(spice, "run", fake)
    caps = fitting.Caps("tmax", ("5p", "3p"))
    assert fitting.run_stepped("deck", tmp_path, {}, "pfd", caps, ()) == {"pfd.t_end": 1.0}
    assert tried == ["5p", "3p"]

    def broken(deck, folder, params, name, expect, **options):
        (tmp_path / f"{name}.log").write_text("Error: singular matrix\n")
        raise spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        fitting.run_stepped("deck", tmp_path, {}, "pfd", fitting.Caps("tmax", ("5p", "3p")), ())


# Ring bands read on demand

CASES = Path(__file__).resolve().parent / "cases"


def on_demand(monkeypatch, tmp_path, source, corner="tt"):
    """A fit that runs its bands on demand from the rows of source, and the bands it ran with their expected
    frequency at the rail, in order."""
    runs = []

    def ring_row(folder, corner, code, expected):
        runs.append((code, expected))
        return list(source.ring_table_hz[code]), 1 / (fitting.RING_POINTS * expected)

    monkeypatch.setattr(fitting, "ring_row", ring_row)
    bands = fitting.RingBands(corner=corner, vdd=source.vdd, temp=25.0, rscale=1.0, cscale=1.0, r_ohm=source.r_ohm,
                              c1_f=source.c1_f, c2_f=source.c2_f, parts=[])
    return bands.start_bands(tmp_path, spice.Corner(corner, corner, source.vdd, 25.0)), runs


def scan_bracket(fit, frequency, vtune):
    return max([code for code in range(fitting.CODES) if fit.ring_hz(code, vtune) >= frequency], default=-1)


def test_band_bracket_and_nearest_band_match_a_scan():
    print("-- every committed fit, five vtune levels, 1.5 to 10.5 GHz")
    for name in ("tt", "ss", "ff"):
        fit = fitting.Fit.from_json(CASES / f"fit_{name}.json")
        for vtune in (0.2, 0.3, fit.vdd / 2, 0.44, 0.5):
            for frequency in numpy.arange(1.5e9, 10.6e9, 0.25e9):
                assert fit.band_bracket(frequency, vtune) == scan_bracket(fit, frequency, vtune)
                nearest = min(range(fitting.CODES), key=lambda code: (abs(fit.ring_hz(code, vtune) - frequency), code))
                assert fit.nearest_band(frequency, vtune) == nearest


def test_nearest_band_takes_the_lower_code_on_a_tie():
    fit = fitting.linear_fit()
    middle = (fit.ring_hz(3, 0.35) + fit.ring_hz(4, 0.35)) / 2
    assert fit.nearest_band(middle, 0.35) == 3
    assert fit.nearest_band(middle * 1.001, 0.35) == 3
    assert fit.nearest_band(middle * 0.999, 0.35) == 4
    assert fit.nearest_band(20e9, 0.35) == 0
    assert fit.nearest_band(1e9, 0.35) == fitting.CODES - 1
    assert fit.band_bracket(20e9, 0.35) == -1
    assert fit.band_bracket(1e9, 0.35) == fitting.CODES - 1


def test_bands_on_demand_run_few_and_find_the_same_band(monkeypatch, tmp_path):
    print("-- the loop's preset and both search targets on the committed fits, run on demand")
    for name in ("tt", "ss", "ff"):
        source = fitting.Fit.from_json(CASES / f"fit_{name}.json")
        for frequency, vtune in ((5e9, source.vdd / 2), (3e9, 0.44 * source.vdd / 0.70), (5e9, 0.44 * source.vdd / 0.70)):
            bands, runs = on_demand(monkeypatch, tmp_path, source, name)
            assert bands.band_bracket(frequency, vtune) == scan_bracket(source, frequency, vtune)
            assert len(runs) <= 4
            bands, runs = on_demand(monkeypatch, tmp_path, source, name)
            nearest = bands.nearest_band(frequency, vtune)
            assert nearest == source.nearest_band(frequency, vtune)
            assert len(runs) == len({code for code, _ in runs}) <= 5
            print(f"   {name}, {frequency / 1e9:g} GHz at {vtune:.3f} V: band {nearest}, ran {[code for code, _ in runs]}")


def test_band_after_its_slower_neighbour_gets_the_whole_fits_step(monkeypatch, tmp_path):
    source = fitting.Fit.from_json(CASES / "fit_tt.json")
    bands, runs = on_demand(monkeypatch, tmp_path, source)
    bands.ring_hz(15, 0.35)
    bands.ring_hz(14, 0.35)
    bands.ring_hz(9, 0.35)
    assert runs[0] == (15, fitting.RING_FIRST_GUESS_HZ)
    assert runs[1] == (14, pytest.approx(fitting.RING_BAND_STEP * source.ring_table_hz[15][-1]))

    # a band with no known slower neighbour scales from the nearest band, within 10% of the whole fit's
    assert runs[2][1] == pytest.approx(fitting.RING_BAND_STEP * source.ring_table_hz[10][-1], rel=0.1)
    assert runs[2][1] != pytest.approx(fitting.RING_BAND_STEP * source.ring_table_hz[14][-1], rel=0.1)
    assert bands.ring_hz(9, 0.35) == pytest.approx(source.ring_hz(9, 0.35))
    assert len(runs) == 3


def test_bands_that_do_not_slow_with_the_code_fail():
    fit = fitting.linear_fit()
    table = numpy.asarray(fit.ring_table_hz)
    table[[5, 9]] = table[[9, 5]]
    fit.ring_table_hz = table.tolist()
    fit._curves = {}
    with pytest.raises(FitError, match="do not slow"):
        fit.band_bracket(fit.ring_hz(7, 0.35), 0.35)
    with pytest.raises(FitError):
        fit.band_bracket(0.0, 0.35)


def test_bands_on_demand_are_checked_and_never_written(monkeypatch, tmp_path):
    source = fitting.linear_fit()
    bands, runs = on_demand(monkeypatch, tmp_path, source)
    with pytest.raises(FitError):
        bands.ring_hz(16, 0.35)
    bands.ring_hz(4, 0.35)
    bands.check()
    bands.ring_table_hz[4] = [5e9, float("nan")] + bands.ring_table_hz[4][2:]
    with pytest.raises(FitError, match="band 4"):
        bands.check()
    with pytest.raises(FitError):
        bands.to_json(tmp_path / "fit.json")
    assert not (tmp_path / "fit.json").exists()


def test_nearest_band_runs_after_its_slower_neighbour(monkeypatch, tmp_path):
    print("-- the loop's preset band at every corner takes its step from the band below it, as the whole fit does")
    for name in ("tt", "ss", "ff"):
        source = fitting.Fit.from_json(CASES / f"fit_{name}.json")
        bands, runs = on_demand(monkeypatch, tmp_path, source, name)
        nearest = bands.nearest_band(5e9, source.vdd / 2)
        order = [code for code, _ in runs]
        assert nearest + 1 in order and order.index(nearest + 1) < order.index(nearest)
        expected = dict(runs)[nearest]
        assert expected == pytest.approx(fitting.RING_BAND_STEP * source.ring_table_hz[nearest + 1][-1])
