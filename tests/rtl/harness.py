"""CREBS control logic around the loop model."""

import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

import spice
from benches import rtl
from model import fit as fitting
from model import loop

PS = 1e-12
PERIOD_PS = round(rtl.PERIOD / PS)
HALF_PS = PERIOD_PS // 2
RESET_CYCLES = 2
CAL_FAIL_CYCLES = 200
INPUTS = {"clk": 0, "rst_n": 0, "reg_we": 0, "reg_addr": 0, "reg_wdata": 0, "fdiv": 0, "early": 0, "lk": 0,
          "cnt_q": 0}
FIELDS = ("cycle", "time") + rtl.OUTPUTS + ("n", "vtune", "ring_hz", "phase_error", "fdiv_edges", "lk", "early",
                                           "comparison", "vtune_low", "vtune_high", "ring_high_hz")


class Harness:
    """Drives the reference clock and the register port, and runs the model between reference edges."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.fit = fitting.Fit.from_json(case["fit"])

        # Scale the whole bank so that code 0 at the top of the lock window runs at ring_top_hz
        if case.get("ring_top_hz"):
            top = self.fit.ring_hz(0, rtl.LOCK_WINDOW[1] * self.fit.vdd)
            self.fit = fitting.scale_ring(self.fit, case["ring_top_hz"] / top)
        self.synth = loop.Synthesizer(self.fit, start_phase=case["phase"])
        self.trace = {key: [] for key in FIELDS}
        self.marks = {"start": 0, "start_time": 0.0, "vdd": self.fit.vdd,
                      "taps": [self.fit.tap_voltage(0), self.fit.tap_voltage(7)]}
        self.writes = []
        self.n = 16
        self.reset_at = None
        self.release_at = RESET_CYCLES - 1
        self.seen = {"bias": 0, "window": 0, "trim": 0, "lock": 0, "lol": 0}
        self.due = []
        self.waiting = list(case["actions"])
        self.inputs = dict(INPUTS)
        self.divider_edges = {}

        # Restart the divider late on closing
        if case.get("restart_delay_s"):
            self.synth.restart_delay_s = case["restart_delay_s"]
            self.marks["restart_delay_s"] = case["restart_delay_s"]

    def start_writes(self):
        mode = 1 if self.case["mode"] == "fallback" else 0
        return [(1, self.case["n"]), (2, self.case["window"]), (0, 2 | mode)]

    def read_outputs(self, cycle):
        values = {}
        for name in rtl.OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise rtl.BenchError(f"{name} is {value} at cycle {cycle}")
            values[name] = int(value)
        return values

    def record(self, cycle, outputs):
        trace = self.trace
        vtune = self.synth.vtune
        trace["cycle"].append(cycle)
        trace["time"].append(cycle * rtl.PERIOD)
        for name in rtl.OUTPUTS:
            trace[name].append(outputs[name])
        trace["n"].append(self.n)
        trace["vtune"].append(vtune)
        trace["ring_hz"].append(self.fit.ring_hz(outputs["band"], vtune) * self.synth.ring_scale)
        trace["lk"].append(self.inputs["lk"])
        trace["early"].append(self.inputs["early"])

    def record_extremes(self, band, comparisons):
        """The cycle just run: its first detector error, vtune's extremes and the ring's frequency at the highest."""
        synth = self.synth
        self.trace["comparison"].append(comparisons[0][1] if comparisons else None)
        self.trace["vtune_low"].append(synth.vtune_low)
        self.trace["vtune_high"].append(synth.vtune_high)
        highest = min(synth.vtune_high, self.fit.vdd)
        self.trace["ring_high_hz"].append(self.fit.ring_curve(band)(highest) * synth.ring_scale)

    def triggers(self, cycle):
        """Count the trigger events of this cycle and queue the actions they make due."""
        trace = self.trace
        if len(trace["cycle"]) < 2:
            return
        now, before = -1, -2
        if cycle <= self.marks["start"]:
            return
        if trace["win"][now] and not trace["win"][before]:
            self.seen["window"] += 1
        if trace["hold"][now] and trace["hold"][before] and trace["tap"][before] == 7 and trace["tap"][now] == 0:
            self.seen["trim"] += 1
        for name, signal in (("bias", "bias_en"), ("lock", "lock"), ("lol", "lol")):
            if trace[signal][now] and not trace[signal][before]:
                self.seen[name] += 1
        for step in list(self.waiting):
            if self.seen[step["on"]] >= step["count"]:
                self.waiting.remove(step)
                self.due.append((cycle + step["after"], step))

    def act(self, cycle):
        """Take every action due at this cycle."""
        for due, step in list(self.due):
            if due > cycle:
                continue
            self.due.remove((due, step))
            key = f"{step['on']}:{step['do']}"
            self.dut._log.info(f"cycle {cycle}: {step['do']} after {step['on']} {step['count']}")
            if step["do"] == "write":
                self.writes.append((step["addr"], step["data"]))
                self.mark(key, cycle + 1)
            elif step["do"] == "reset":
                self.reset_at = cycle + 1
                self.n = 16
                self.release_at = cycle + RESET_CYCLES
                self.marks[key] = cycle + 1
            elif step["do"] == "ring":
                self.synth.ring_scale *= step["scale"]
                self.mark(key, cycle)

    def preset(self, outputs):
        """Change the model at the trim or the closing, for the cases that ask for it."""
        case, trace, synth = self.case, self.trace, self.synth

        # Slow the ring as the trim starts, so that the kept band sits counts below the target at tap 7
        counts = case.get("tap7_counts_low")
        trim_starts = outputs["hold"] and outputs["tap"] == 7 and outputs["cnt_en"] and not outputs["cnt_rst"] \
            and not outputs["win"] and not outputs["cnt_div"]
        if counts and trim_starts and self.seen["window"] and "ring_preset" not in self.marks:
            synth.ring_scale = rtl.tap7_ring_scale(self.fit, outputs["band"], self.n, counts)
            self.marks["ring_preset"] = synth.ring_scale

        # Scale the pump on closing, so that the crossover is a share of the trimmed one
        share = case.get("bandwidth_scale")
        closing = outputs["pump_en"] and len(trace["pump_en"]) > 1 and not trace["pump_en"][-2]
        if share and closing:
            synth.pump_scale = rtl.bandwidth_pump_scale(self.fit, outputs["band"], outputs["icp"], self.n, share,
                                                        synth.ring_scale)
            self.marks["pump_scale"] = synth.pump_scale

    def mark(self, key, cycle):
        self.marks[key] = cycle
        self.marks["start"] = cycle
        self.marks["start_time"] = cycle * rtl.PERIOD
        self.marks["from"] = key

    def finished(self, cycle):
        """Stop once the final lock has been held, cal_fail has stood long enough, or at the limit."""
        trace = self.trace
        start = self.marks["start"]
        if cycle >= start + self.case["limit"] + self.case.get("held_cycles", rtl.HELD_CYCLES):
            return True
        if self.waiting or self.due:
            return False
        if self.case["expect"] == "cal_fail":
            flags = trace["cal_fail"][start:]
            return len(flags) > CAL_FAIL_CYCLES and all(flags[-CAL_FAIL_CYCLES:])
        held = self.case.get("held_cycles", rtl.HELD_CYCLES)
        lock = trace["lock"][start:]
        return len(lock) > held and all(lock[-held:])

    async def run(self):
        """Run the case from a reference edge after the present time, which is the model's time zero."""
        dut = self.dut
        present = get_sim_time(unit="ps")
        base = (present // PERIOD_PS + 1) * PERIOD_PS
        await Timer(base - present, unit="ps")
        for name, value in self.inputs.items():
            getattr(dut, name).value = value
        now = 0
        cycle = 0
        while True:
            edge = cycle * PERIOD_PS
            if cycle > 0:
                dut.clk.value = 1
            if self.reset_at == cycle:
                dut.rst_n.value = 0
            await ReadOnly()

            # Sample the logic after the edge
            outputs = self.read_outputs(cycle)
            self.record(cycle, outputs)
            self.triggers(cycle)
            self.act(cycle)
            self.preset(outputs)

            # Run the model to the next edge
            controls = loop.Controls(**{name: outputs[name] for name in rtl.CONTROLS})
            compared = len(self.synth.comparisons)
            events = self.synth.advance(controls, (cycle + 1) * rtl.PERIOD)
            self.trace["phase_error"].append(self.synth.phase_error_s)
            self.record_extremes(outputs["band"], self.synth.comparisons[compared:])

            # Falling edge: register port and reset release
            writes = {edge + HALF_PS: {"clk": 0}}
            port = writes[edge + HALF_PS]
            if self.release_at == cycle:
                port["rst_n"] = 1
                self.writes = self.start_writes() + self.writes
                self.reset_at = None
                self.mark("release", cycle)
                self.marks["start_time"] = cycle * rtl.PERIOD + HALF_PS * PS
            if self.writes and self.release_at is not None and cycle >= self.release_at:
                address, data = self.writes.pop(0)
                port.update(reg_we=1, reg_addr=address, reg_wdata=data)
                if address == 1:
                    self.n = data
            else:
                port.update(reg_we=0)

            # Analog events at their own times inside this cycle, none on a clock edge
            for event in events:
                when = min(max(round(event.time_s / PS), edge + 1), edge + PERIOD_PS - 1)
                writes.setdefault(when, {})[event.name] = int(event.value)
                if event.name == "fdiv" and event.value:
                    nearest = round(event.time_s / rtl.PERIOD)
                    self.divider_edges[nearest] = self.divider_edges.get(nearest, 0) + 1

            # Divider edges nearest this cycle's reference edge, all known half a period later
            self.trace["fdiv_edges"].append(self.divider_edges.pop(cycle, 0))

            for when in sorted(writes):
                await Timer(when - now, unit="ps")
                now = when
                for name, value in writes[when].items():
                    getattr(dut, name).value = value
                    self.inputs[name] = value
            await Timer(edge + PERIOD_PS - now, unit="ps")
            now = edge + PERIOD_PS

            if self.finished(cycle):
                break
            cycle += 1

    def summary(self):
        trace = self.trace
        last = {name: trace[name][-1] for name in ("band", "icp", "tap", "lock", "cal_fail", "vtune", "n")}
        closed = rtl.closings(trace)
        if closed:
            last["closing_tap"] = trace["tap"][closed[-1] - 1]
        waits = [wait for _, wait in rtl.tap_waits(trace)]
        last["least_wait"] = min(waits) if waits else None
        last["waits"] = len(waits)
        if closed:
            last.update(rtl.acquisition(trace, closed[-1]))
        cycle = trace["cycle"]
        last["bias_run_openings"] = [[cycle[start], None if run is None else cycle[run]]
                                     for start, run in rtl.bias_run_openings(trace)]
        for key in ("restart_delay_s", "ring_preset", "pump_scale"):
            if key in self.marks:
                last[key] = self.marks[key]
        return last


def listed_cases():
    """Case files of this simulation, named in the list file $CREBS_CASES."""
    listing = os.environ.get("CREBS_CASES")
    if not listing:
        return {}
    paths = json.loads(Path(listing).read_text())
    return {json.loads(Path(path).read_text())["name"]: path for path in paths}


CASES = listed_cases()


@cocotb.test()
@cocotb.parametrize(name=list(CASES))
async def crebs_case(dut, name):
    """One case of the logic bench."""
    case = json.loads(Path(CASES[name]).read_text())
    n, mode = rtl.final_setting(case)
    spice.progress(f"case {name}: N {case['n']}, {case['mode']} mode, fit {case['corner']}")
    harness = None
    try:
        harness = Harness(dut, case)
        await harness.run()
        failures = rtl.judge(case, harness.trace, harness.marks)
    except Exception as error:
        failures = [f"{type(error).__name__}: {error}"]
        dut._log.error(traceback.format_exc())
    trace = harness.trace if harness else {}
    lock = rtl.lock_time(trace, harness.marks["start_time"]) if harness and trace.get("time") else None
    result = {"name": name, "n": n, "mode": mode, "corner": case["corner"],
              "outcome": "fail" if failures else "pass", "failures": failures,
              "lock_time_s": lock if case["expect"] == "lock" else None,
              "marks": harness.marks if harness else {},
              "summary": harness.summary() if harness and trace.get("time") else {},
              "trace": trace if case.get("keep_trace") else {}}
    Path(case["result"]).write_text(json.dumps(result))
    spice.progress(rtl.describe(result))
    assert not failures, "; ".join(failures)
