"""Model bench figures."""

import numpy
import pytest

from benches import loop as loop_bench
from benches import model
from model import loop
from model.fit import linear_fit


def result(name, mode, n, lock_us, vtune=0.35, outcome="pass", band=5, icp=33):
    return {"name": name, "mode": mode, "n": n, "outcome": outcome, "failures": [] if outcome == "pass" else ["x"],
            "lock_time_s": None if lock_us is None else lock_us * 1e-6,
            "summary": {"vtune": vtune, "band": band, "icp": icp, "n": n}}


def test_lock_runs():
    print("-- nine ratios at four start phases, three fallback ratios at both windows")
    runs = model.lock_runs("tt")
    new = [run for run in runs if run["mode"] == "new"]
    fallback = [run for run in runs if run["mode"] == "fallback"]
    assert len(new) == 36 and {run["n"] for run in new} == set(range(12, 21))
    assert len({run["phase"] for run in new}) == 4
    assert {(run["n"], run["window"]) for run in fallback} == {(n, w) for n in (12, 16, 20) for w in (80, 160)}
    assert len({run["name"] for run in runs}) == len(runs)


def test_worst_lock_in_both_orders():
    print("-- 1.21 and 1.34 us in new mode, 2.4 us in fallback")
    first = [result("a", "new", 12, 1.21), result("b", "new", 20, 1.34), result("c", "fallback", 12, 2.4)]
    assert model.lock_us(first, "new") == pytest.approx(1.34)
    assert model.lock_us(list(reversed(first)), "new") == pytest.approx(1.34)
    assert model.lock_us(first, "fallback") == pytest.approx(2.4)

    print("-- a run that never locked leaves the figure missing")
    first.append(result("d", "new", 16, None, outcome="fail"))
    assert model.lock_us(first, "new") is None
    assert model.lock_us(first, "fallback") == pytest.approx(2.4)


def test_fallback_margin():
    print("-- 0.21 V and 0.45 V leave 10 and 50 mV; the least is 10 in both orders")
    runs = [result("a", "fallback", 12, 2.0, vtune=0.21), result("b", "fallback", 20, 2.0, vtune=0.45)]
    assert model.fallback_margin_mv(runs) == pytest.approx(10)
    assert model.fallback_margin_mv(list(reversed(runs))) == pytest.approx(10)

    print("-- 0.51 V is 10 mV outside: negative")
    runs.append(result("c", "fallback", 16, 2.0, vtune=0.51))
    assert model.fallback_margin_mv(runs) == pytest.approx(-10)

    print("-- new-mode runs do not count, a failed fallback run leaves it missing")
    runs.append(result("d", "new", 16, 1.0, vtune=0.1))
    assert model.fallback_margin_mv(runs) == pytest.approx(-10)
    runs.append(result("e", "fallback", 16, None, outcome="fail"))
    assert model.fallback_margin_mv(runs) is None


def test_bandwidth_over_twelve_and_twenty(monkeypatch):
    print("-- crossover 7.1 MHz at N = 12 and 9.3 MHz at N = 20; N = 16 is ignored")
    table = {12: (7.1e6, 61.0), 16: (20e6, 10.0), 20: (9.3e6, 58.5)}
    monkeypatch.setattr(model, "loop_dynamics", lambda fit, run: table[run["n"]])
    runs = [result("a", "new", 12, 1.0), result("b", "new", 16, 1.0), result("c", "new", 20, 1.0)]
    for order in (runs, list(reversed(runs))):
        low, high, margin = model.bandwidth_figures(None, order)
        assert (low, high, margin) == (pytest.approx(7.1), pytest.approx(9.3), pytest.approx(58.5))

    print("-- a failed run at N = 20 leaves all three missing")
    runs.append(result("d", "new", 20, None, outcome="fail"))
    assert model.bandwidth_figures(None, runs) == (None, None, None)


def test_window_margin_sign():
    print("-- inside positive, outside negative, nearer edge wins")
    assert model.window_margin(0.30) == pytest.approx(0.10)
    assert model.window_margin(0.48) == pytest.approx(0.02)
    assert model.window_margin(0.18) == pytest.approx(-0.02)


def test_step_settle_over_gains_and_ratios(monkeypatch):
    print("-- settled after 50 cycles at N = 20 and pump x0.7, fewer elsewhere: 200 ns in both orders")
    settle = {(n, gain): 20 for n in (12, 20) for gain in model.STEP_GAINS}
    settle[(20, 0.7)] = 50
    settle[(12, 1.3)] = 35
    calls = []

    def response(fit, n, band, icp, vtune, step_s, cycles, pump_scale):
        calls.append((n, band, icp, pump_scale, step_s))
        held = settle[(n, pump_scale)]
        return numpy.array([-step_s] * held + [2e-12] * (cycles - held))

    monkeypatch.setattr(loop, "phase_step_response", response)
    runs = [result("a", "new", 12, 1.0, band=9), result("b", "new", 20, 1.0, band=2, icp=29),
            result("c", "new", 20, 1.1, band=2, icp=29), result("d", "new", 16, 1.0)]
    assert model.step_settle_ns(None, runs) == pytest.approx(200.0)
    assert sorted(set(calls)) == sorted({(12, 9, 33, gain, 0.25e-9) for gain in (0.7, 1.0, 1.3)}
                                        | {(20, 2, 29, gain, 0.25e-9) for gain in (0.7, 1.0, 1.3)})
    assert len(calls) == 6
    assert model.step_settle_ns(None, list(reversed(runs))) == pytest.approx(200.0)

    print("-- the worst at N = 12 instead: 140 ns")
    settle[(20, 0.7)] = 20
    assert model.step_settle_ns(None, runs) == pytest.approx(140.0)

    print("-- a failed run at N = 12 or a response that never settles leaves it missing")
    assert model.step_settle_ns(None, runs + [result("e", "new", 12, None, outcome="fail")]) is None
    settle[(12, 1.0)] = model.STEP_CYCLES - 5
    assert model.step_settle_ns(None, runs) is None



def test_step_settle_of_the_model():
    print("-- the ideal loop at N = 20: the worst is the settle at 0.7 times the pump current, the slowest")
    fit = linear_fit()
    runs = [result("a", "new", 20, 1.0, band=0, icp=33, vtune=0.35)]
    settle = {}
    for gain in model.STEP_GAINS:
        errors = loop.phase_step_response(fit, n=20, band=0, icp=33, vtune=0.35, step_s=0.25e-9,
                                          cycles=model.STEP_CYCLES, pump_scale=gain)
        settle[gain] = loop_bench.settle_figures(numpy.arange(errors.size) * 4e-9, errors, 0.0)["settle"] * 1e9
    print("-- " + ", ".join(f"x{gain}: {value:.0f} ns" for gain, value in settle.items()))
    assert settle[0.7] > settle[1.0] > settle[1.3] > 40
    assert model.step_settle_ns(fit, runs) == pytest.approx(settle[0.7])


def test_bandwidth_over_seeds_on_a_known_fit():
    print("-- ideal loop: every seed at the fitted current but seed 4 at 1.3 times it at N = 20, seed 6 at 0.7 at N = 12")
    from spice import mismatch
    from model import dynamics

    fit = linear_fit()
    settings = {(20, 0, 33): 0.35, (12, 3, 27): 0.30}
    currents = {}
    for (n, band, code), vtune in settings.items():
        for seed in mismatch.SEEDS:
            currents[(seed, code, vtune)] = fit.pump_current(code, vtune)
    currents[(4, 33, 0.35)] = tuple(1.3 * value for value in fit.pump_current(33, 0.35))
    currents[(6, 27, 0.30)] = tuple(0.7 * value for value in fit.pump_current(27, 0.30))

    def crossover(n, band, code, vtune, scale):
        up, down = fit.pump_current(code, vtune)
        arguments = (scale * (up + down) / 2, fit.ring_gain(band, vtune), n, fit.r_ohm, fit.c1_f, fit.c2_f)
        return dynamics.crossover_hz(*arguments) / 1e6, dynamics.phase_margin_deg(*arguments)

    nominal_20 = crossover(20, 0, 33, 0.35, 1.0)
    high_20 = crossover(20, 0, 33, 0.35, 1.3)
    low_12 = crossover(12, 3, 27, 0.30, 0.7)
    print(f"-- N = 20: {nominal_20[0]:.2f} MHz at the fitted current, {high_20[0]:.2f} MHz at 1.3 times it")
    assert 1.15 < high_20[0] / nominal_20[0] < 1.35
    assert low_12[0] < crossover(12, 3, 27, 0.30, 1.0)[0]
    for seeds in (mismatch.SEEDS, list(reversed(mismatch.SEEDS))):
        low, high, margin = model.seed_bandwidth(fit, dict(reversed(list(settings.items()))), currents, seeds)
        assert low == pytest.approx(low_12[0], rel=1e-9)
        assert high == pytest.approx(high_20[0], rel=1e-9)
        margins = [crossover(20, 0, 33, 0.35, scale)[1] for scale in (1.0, 1.3)]
        margins += [crossover(12, 3, 27, 0.30, scale)[1] for scale in (1.0, 0.7)]
        assert margin == pytest.approx(min(margins), rel=1e-9)


def test_bandwidth_over_seeds_fails_without_a_seed():
    print("-- seed 8 has no current at N = 12")
    from benches import rtl
    from spice import mismatch

    fit = linear_fit()
    settings = {(20, 0, 33): 0.35, (12, 3, 27): 0.30}
    currents = {(seed, code, vtune): fit.pump_current(code, vtune)
                for (_, _, code), vtune in settings.items() for seed in mismatch.SEEDS}
    del currents[(8, 27, 0.30)]
    with pytest.raises(rtl.BenchError, match="seed 8"):
        model.seed_bandwidth(fit, settings, currents)

    print("-- a seed whose pump gives no current fails the dynamics, never a zero")
    from model import dynamics

    currents[(8, 27, 0.30)] = (0.0, 0.0)
    with pytest.raises(dynamics.DynamicsError):
        model.seed_bandwidth(fit, settings, currents)


def test_seed_figures_run_each_trim_once(monkeypatch):
    print("-- two start phases at N = 20 share a trim, so two points are run; a failed run at N = 12 runs none")
    from model import fit as fitting

    calls = []

    def currents(folder, corner, points):
        calls.append(points)
        return {(seed, code, vtune): (40e-6, 40e-6) for seed in range(1, 9) for code, vtune in points}

    monkeypatch.setattr(fitting, "seed_pump_currents", currents)
    fit = linear_fit()
    runs = [result("a", "new", 12, 1.0, band=3, icp=27, vtune=0.30), result("b", "new", 20, 1.0, band=0, icp=33),
            result("c", "new", 20, 1.1, band=0, icp=33), result("d", "new", 16, 1.0, band=1, icp=5)]
    low, high, margin = model.seed_figures(fit, "tt", "unused", runs)
    assert calls == [[(27, 0.30), (33, 0.35)]]
    assert 0 < low < high and margin > 0
    assert model.seed_figures(fit, "tt", "unused", runs + [result("e", "new", 12, None, outcome="fail")]) \
        == (None, None, None)
    assert len(calls) == 1


def test_seed_currents_vary_the_netlist_and_read_the_trimmed_voltage(tmp_path, monkeypatch):
    print("-- each seed's DC runs on its own varied netlist, starting at the locked vtune on a 0.1 mV step")
    import spice
    from model import fit as fitting
    from spice import mismatch

    def prepare(folder, cells, corner=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text("* tt\n.option seed=11\n")
        (folder / "cells.spice").write_text("Na a b b b nmos_lvt nfin=1 l=21n\n")
        (folder / ".spiceinit").write_text("set num_threads=1\n")

    calls = []

    def sweep(folder, code, grid):
        calls.append((folder.name, code, list(grid), mismatch.folder_seed(folder)))
        return numpy.array([code * 1.2e-6, 0.0]), numpy.array([code * 1.1e-6, 0.0])

    monkeypatch.setattr(spice, "prepare", prepare)
    monkeypatch.setattr(fitting, "sweep_pump", sweep)
    found = fitting.seed_pump_currents(tmp_path, "tt", [(27, 0.301234), (33, 0.35)], seeds=(3, 5))
    assert found[(5, 27, 0.301234)] == pytest.approx((27 * 1.2e-6, 27 * 1.1e-6))
    assert sorted(found) == sorted((seed, code, vtune) for seed in (3, 5) for code, vtune in ((27, 0.301234), (33, 0.35)))
    assert [(call[0], call[1]) for call in calls] == [("seed3", 27), ("seed3", 33), ("seed5", 27), ("seed5", 33)]
    assert calls[0][2] == pytest.approx([0.3012, 0.3112])
    assert [call[3] for call in calls] == [(3, mismatch.SIGMA_VT)] * 2 + [(5, mismatch.SIGMA_VT)] * 2


def drifted_vtune(n, drift):
    """vtune of code 0 of the linear fit (5 GHz at 0.35 V, 4 GHz/V) at N times 250 MHz after a drift."""
    return 0.35 + (n * 250e6 / (1 + drift) - 5e9) / 4e9


def test_drift_margin_known_answer():
    print("-- N = 19 locks at 0.2875 V; a ring 3% faster after the drift pulls it to 0.2529 V, 52.9 mV inside")
    fit = linear_fit()
    runs = [result("a", "new", 21, 1.2, band=0), result("b", "fallback", 19, 2.4, band=0)]
    expected = min(model.window_margin(drifted_vtune(n, drift)) * 1e3 for n in (21, 19) for drift in (0.03, -0.01))
    assert expected == pytest.approx(model.window_margin(drifted_vtune(19, 0.03)) * 1e3)
    assert expected == pytest.approx(52.9, abs=0.1)
    for order in (runs, list(reversed(runs))):
        for drifts in ((0.03, -0.01), (-0.01, 0.03)):
            assert model.drift_margin_mv(fit, order, drifts) == pytest.approx(expected)

    print("-- the same drift with its sign swapped leaves 47 mV, at N = 21")
    swapped = model.drift_margin_mv(fit, runs, (-0.03,))
    assert swapped == pytest.approx(model.window_margin(drifted_vtune(21, -0.03)) * 1e3)
    assert swapped == pytest.approx(47.0, abs=0.2)


def test_drift_margin_missing_run_or_band():
    print("-- a failed run, or a band that can't reach the target after the drift, leaves it missing")
    fit = linear_fit()
    runs = [result("a", "new", 20, 1.2, band=0), result("b", "new", 16, None, outcome="fail", band=0)]
    assert model.drift_margin_mv(fit, runs, (0.01,)) is None
    runs = [result("a", "new", 20, 1.2, band=0)]
    assert model.drift_margin_mv(fit, runs, (0.8,)) is None
    assert model.drift_margin_mv(fit, runs, ()) is None


def test_ring_drift_runs_the_oscillator_decks(tmp_path, monkeypatch):
    print("-- one start level, then each code settled and forced to it, at mid supply")
    from benches import vco
    import spice

    calls = []
    monkeypatch.setattr(spice, "prepare", lambda folder, cells, corner: calls.append(("prepare", cells)))
    monkeypatch.setattr(vco, "start_level", lambda folder: calls.append(("start",)) or (0.331, 1.445e-7))

    def held(folder, corner, code, vtune, name, settled=False, window=vco.WINDOW, force=None):
        calls.append((code, vtune, settled, force))
        return (7e9 if code == 0 else 2.5e9) * (1.015 if settled else 1.0)

    monkeypatch.setattr(vco, "held_frequency", held)
    corner = spice.Corner("tt", "tt", 0.70, 25.0)
    drifts = model.ring_drift(tmp_path, corner)
    assert drifts == pytest.approx([0.015, 0.015])
    assert calls == [("prepare", vco.CELLS), ("start",), (0, 0.35, True, None), (0, 0.35, False, 0.331),
                     (15, 0.35, True, None), (15, 0.35, False, 0.331)]
