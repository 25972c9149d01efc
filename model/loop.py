"""Edge-by-edge model of the CREBS loop."""

import heapq
import math
from dataclasses import dataclass, replace
from typing import NamedTuple

import numpy

from model.fit import FitError

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
PRESCALE = 4

# Longest stretch with one pump current, so that the current follows vtune during long pulses
PUMP_PIECE = 0.25e-9

# Gauss-Legendre nodes and weights on [0, 1]
_NODES, _WEIGHTS = numpy.polynomial.legendre.leggauss(4)
NODES = [(1 + node) / 2 for node in _NODES.tolist()]
WEIGHTS = [weight / 2 for weight in _WEIGHTS.tolist()]

ROOT_TIME = 1e-16
ROOT_STEPS = 40


@dataclass(frozen=True)
class Controls:
    band: int = 0
    icp: int = 0
    hold: int = 0
    tap: int = 0
    pump_en: int = 0
    cnt_rst: int = 1
    cnt_en: int = 0
    cnt_div: int = 0
    cnt_ld: int = 0
    cnt_s: int = 0
    win: int = 0
    win_clr: int = 1
    bias_en: int = 0
    pfd_clr: int = 1


class Event(NamedTuple):
    time_s: float
    name: str
    value: int


class Synthesizer:
    """Ring, prescaler, counter, window flop, detector, pump, filter and hold divider, edge by edge.

    The ring's phase is counted in cycles, with a rising edge at every whole number. The reference
    rises at every multiple of PERIOD from time 0 and falls half a period later. Controls apply from
    the present time to the end of each advance, and the events that fall inside it are returned.

    Three settings change a working loop for the benches: ring_scale multiplies the ring's frequency,
    pump_scale the pump's current, and restart_delay_s holds the counter in reset that long after the
    edge that releases it into divide mode with the pump enabled (the loop's closing). vtune_low and
    vtune_high are the extremes of vtune over the last advance, before the clamp to the rails.
    """

    def __init__(self, fit, start_phase=0.0, vtune=0.0):
        for part in ("ring", "pump", "pfd", "divider"):
            fit.need(part)
        self.fit = fit
        self.time = 0.0
        self.phase = float(start_phase)
        self.vtune = float(vtune)
        self.vc1 = float(vtune)
        self.ring_scale = 1.0
        self.pump_scale = 1.0
        self.restart_delay_s = 0.0
        self.vtune_low = self.vtune_high = self.vtune
        self.phase_error_s = None
        self.comparisons = []
        self.controls = Controls()

        # filter: charge on both capacitors and the difference across R
        self.total = fit.c1_f + fit.c2_f
        self.tau2 = fit.r_ohm * fit.c1_f * fit.c2_f / self.total

        # counter and prescaler
        self.released = False
        self.restarting = False
        self.state = 0
        self.next_pck = 0
        self.next_fdiv = 0
        self.launch = None
        self.frozen_edge = None
        self.tc = 0
        self.early = 0
        self.counted_q = 0

        # detector
        self.up = self.down = False
        self.up_on = self.down_on = False
        self.up_time = self.down_time = 0.0
        self.ready = 0.0
        self.comparison = 0
        self.completed = True
        self.flag = None
        self.lk = 0

        self.rise_index = 1
        self.fall_index = 0
        self.pending = []
        self.order = 0
        self.events = []

    # Ring and filter

    def frequency(self, vtune):
        if not self.controls.bias_en:
            return 0.0
        return self.ring_scale * self.ring(vtune)

    def pump_current(self):
        controls = self.controls
        if controls.hold or not controls.pump_en or not controls.bias_en:
            return 0.0
        current = 0.0
        if self.up_on:
            current += self.pump_up(self.vtune)
        if self.down_on:
            current -= self.pump_down(self.vtune)
        return self.pump_scale * current

    def piece(self, current):
        """Node voltages (vtune, vc1) at a time after the present, for a constant current or the hold."""
        vtune, vc1 = self.vtune, self.vc1
        if self.controls.hold:
            tap = self.fit.tap_voltage(self.controls.tap)
            tau = self.fit.hold_tau(tap > vc1)

            def nodes(delay):
                decay = math.exp(-delay / tau)
                return tap + (vtune - tap) * decay, tap + (vc1 - tap) * decay
            return nodes

        charge = self.fit.c1_f * vc1 + self.fit.c2_f * vtune
        across = vtune - vc1
        final = current * self.fit.r_ohm * self.fit.c1_f / self.total
        c1, total, tau2 = self.fit.c1_f, self.total, self.tau2

        def nodes(delay):
            stored = charge + current * delay
            difference = final + (across - final) * math.exp(-delay / tau2)
            return (stored + c1 * difference) / total, (stored - (total - c1) * difference) / total
        return nodes

    def phase_gain(self, nodes, length):
        """Ring cycles gained over length, by Gauss-Legendre quadrature of f(vtune(t))."""
        if length <= 0:
            return 0.0
        total = 0.0
        for node, weight in zip(NODES, WEIGHTS):
            total += weight * self.frequency(nodes(node * length)[0])
        return total * length

    def commit(self, nodes, length, gained):
        vtune, vc1 = nodes(length)
        vdd = self.fit.vdd
        self.vtune_low = min(self.vtune_low, vtune)
        self.vtune_high = max(self.vtune_high, vtune)
        self.vtune = min(max(vtune, 0.0), vdd)
        self.vc1 = min(max(vc1, 0.0), vdd)
        self.phase += gained
        self.time += length

    def run_to(self, stop, target=None):
        """Integrate to stop; return True at the first crossing of the ring phase target before it."""
        while self.time < stop:
            current = self.pump_current()
            end = min(stop, self.time + PUMP_PIECE) if current else stop
            length = end - self.time
            nodes = self.piece(current)
            gained = self.phase_gain(nodes, length)
            if target is not None and self.phase + gained >= target:
                delay = self.crossing(nodes, length, target - self.phase)
                self.commit(nodes, delay, target - self.phase)
                self.phase = float(target)
                return True
            self.commit(nodes, length, gained)
            if end == stop:
                self.time = stop
        return False

    def crossing(self, nodes, length, needed):
        """Time into a piece at which the ring has gained needed cycles, by safeguarded Newton steps."""
        low, high = 0.0, length
        rate = self.frequency(nodes(0.0)[0])
        guess = min(max(needed / rate, 0.0), length) if rate > 0 else length / 2
        for _ in range(ROOT_STEPS):
            error = self.phase_gain(nodes, guess) - needed
            if error < 0:
                low = guess
            else:
                high = guess
            rate = self.frequency(nodes(guess)[0])
            step = error / rate if rate > 0 else 0.0
            following = guess - step
            if not low < following < high:
                following = (low + high) / 2
            if abs(following - guess) < ROOT_TIME or high - low < ROOT_TIME:
                return following
            guess = following
        return (low + high) / 2

    # Pending events

    def schedule(self, when, kind, value=None):
        self.order += 1
        heapq.heappush(self.pending, (when, self.order, kind, value))

    def drop(self, kinds):
        self.pending = [item for item in self.pending if item[2] not in kinds]
        heapq.heapify(self.pending)

    def emit(self, when, name, value):
        self.events.append(Event(when, name, int(value)))

    # Controls

    def apply(self, controls):
        before = self.controls
        self.controls = controls
        fit = self.fit
        self.ring = fit.ring_curve(controls.band)
        if controls.icp:
            self.pump_up, self.pump_down = fit.pump_curves(controls.icp)
        else:
            self.pump_up = self.pump_down = lambda vtune: 0.0

        # Load the counter and hold the prescaler in reset
        if controls.cnt_rst:
            self.released = False
            self.restarting = False
            self.launch = None
            self.state = controls.cnt_ld
            self.drop(("tc", "restart"))
            self.set_tc(self.time, 1 if not controls.cnt_div and controls.cnt_ld == 0 else 0)
        elif not self.released and not self.restarting and self.restart_delay_s > 0 and controls.cnt_div \
                and controls.pump_en and not before.pump_en:
            self.restarting = True
            self.schedule(self.time + self.restart_delay_s, "restart")
        elif not self.restarting and (not self.released or controls.cnt_div != before.cnt_div):
            self.release()

        # Hold a stopped divide-mode count where it is
        if controls.cnt_div and not controls.cnt_en and self.released:
            self.frozen_edge = math.floor(self.phase)

        # Clear the window flop and the detector
        if controls.win_clr:
            self.drop(("early",))
            self.set_early(self.time, 0)
        if controls.pfd_clr:
            self.clear_detector()

    def release(self):
        fit, controls = self.fit, self.controls
        self.released = True
        edge = math.floor(self.phase)
        self.next_pck = edge + fit.prescaler_first_edge
        self.next_fdiv = edge + self.ratio() + fit.divide_offset_edges

    def ratio(self):
        return PRESCALE * self.controls.cnt_ld + self.controls.cnt_s

    def target(self):
        """Ring edge that launches the next tc edge, or None."""
        controls = self.controls
        if not self.released or not controls.bias_en or not controls.cnt_en:
            return None
        if controls.cnt_div:
            return self.next_fdiv if self.ratio() > 0 else None
        if self.launch is not None:
            return self.launch
        if self.state <= 0:
            return None
        return self.next_pck + PRESCALE * (self.state - 1) + self.fit.terminal_lag_edges

    def count(self):
        """Take the search-mode pck edges passed so far off the state."""
        controls = self.controls
        if not self.released or controls.cnt_div:
            return
        edge = math.floor(self.phase + 1e-9)
        if edge < self.next_pck:
            return
        passed = (edge - self.next_pck) // PRESCALE + 1
        if controls.cnt_en and 0 < self.state <= passed:
            self.launch = self.next_pck + PRESCALE * (self.state - 1) + self.fit.terminal_lag_edges
        self.next_pck += PRESCALE * passed
        if controls.cnt_en:
            self.state = max(0, self.state - passed)

    def ring_edge(self, when):
        """The ring has reached the edge that launches a tc edge."""
        fit = self.fit
        if self.controls.cnt_div:
            rise = when + fit.divider_delay_s
            rate = self.frequency(self.vtune)
            self.schedule(rise, "tc", 1)
            self.schedule(rise + (PRESCALE / rate if rate > 0 else PERIOD), "tc", 0)
            self.next_fdiv += self.ratio()
        else:
            self.count()
            self.state = 0
            self.launch = None
            self.schedule(when + fit.search_delay_s, "tc", 1)

    def set_tc(self, when, value):
        if value == self.tc:
            return
        self.tc = value
        self.emit(when, "fdiv", value)
        if value:
            if not self.controls.win_clr:
                self.schedule(when + self.fit.flop_delay_s, "early", self.controls.win)
            self.divider_edge(when)

    def set_early(self, when, value):
        if value != self.early:
            self.early = value
            self.emit(when, "early", value)

    # Detector

    def clear_detector(self):
        self.up = self.down = self.up_on = self.down_on = False
        self.completed = True
        self.flag = None
        self.drop(("up_off", "down_off", "decision"))
        if self.lk:
            self.lk = 0
            self.emit(self.time, "lk", 0)

    def reference_edge(self, when):
        if self.controls.pfd_clr or when < self.ready or self.up:
            return
        self.up = self.up_on = True
        self.up_time = when
        if self.down:
            self.complete(when)
        else:
            self.start(when, self.fit.pfd_flag_late_s)

    def divider_edge(self, when):
        if self.controls.pfd_clr or when < self.ready or self.down:
            return
        self.down = self.down_on = True
        self.down_time = when
        if self.up:
            self.complete(when)
        else:
            self.start(when, self.fit.pfd_flag_early_s)

    def start(self, when, threshold):
        self.comparison += 1
        self.completed = False
        self.schedule(when + threshold, "decision", self.comparison)

    def complete(self, when):
        fit = self.fit
        error = self.down_time - self.up_time
        self.phase_error_s = error
        self.comparisons.append((self.up_time, error))
        self.completed = True
        self.up = self.down = False
        reset = fit.pfd_reset_s
        self.ready = when + reset + abs(fit.pfd_skew_s) / 2
        self.schedule(when + reset + fit.pfd_skew_s / 2, "up_off")
        self.schedule(when + reset - fit.pfd_skew_s / 2, "down_off")

    def reference_fall(self, when):
        if self.controls.pfd_clr or self.flag is None:
            return
        if self.flag != self.lk:
            self.lk = self.flag
            self.emit(when, "lk", self.lk)
        self.flag = None

    # Stepping

    def handle(self, when, kind, value):
        if kind == "restart":
            self.restarting = False
            self.release()
        elif kind == "tc":
            self.set_tc(when, value)
        elif kind == "early":
            self.set_early(when, 0 if self.controls.win_clr else value)
        elif kind == "up_off":
            self.up_on = False
        elif kind == "down_off":
            self.down_on = False
        elif kind == "decision":
            if value == self.comparison:
                self.flag = 0 if self.completed else 1

    def advance(self, controls, t_stop):
        """Run with the controls from the present time to t_stop; return the events in between, by time."""
        if t_stop < self.time:
            raise FitError(f"advance to {t_stop:.4g} s, before the model's time {self.time:.4g} s")
        self.events = []
        start = self.time
        self.vtune_low = self.vtune_high = self.vtune
        self.count()
        self.apply(controls)

        while True:
            rise = self.rise_index * PERIOD
            fall = (self.fall_index + 0.5) * PERIOD
            waiting = self.pending[0][0] if self.pending else math.inf
            when = min(rise, fall, waiting)
            stop = min(when, t_stop)

            # Find the launching ring edge first, since it schedules a later edge
            target = self.target()
            if target is not None and self.run_to(stop, target):
                self.ring_edge(self.time)
                continue
            self.run_to(stop)
            if when > t_stop:
                break
            self.time = when
            if waiting == when:
                _, _, kind, value = heapq.heappop(self.pending)
                self.handle(when, kind, value)
            elif rise == when:
                self.rise_index += 1
                self.reference_edge(when)
            else:
                self.fall_index += 1
                self.reference_fall(when)

        # Hold a stopped divide-mode count, and report a search count once
        if self.frozen_edge is not None:
            self.next_fdiv += math.floor(self.phase) - self.frozen_edge
            self.frozen_edge = None
        self.count()
        if self.state != self.counted_q and not (self.released and controls.cnt_div):
            when = start
            rate = self.frequency(self.vtune)
            if self.released and rate > 0:
                when = self.time - (self.phase - (self.next_pck - PRESCALE)) / rate
            self.counted_q = self.state
            self.emit(min(max(when, start), t_stop), "cnt_q", self.state)
        self.events.sort(key=lambda event: event.time_s)
        return self.events


# Closed-loop phase step

def phase_step_response(fit, n, band, icp, vtune, step_s, cycles, pump_scale=1.0):
    """Per-cycle detector error (fdiv edge less reference edge) after a reference step_s late, from lock.

    The loop starts in lock at N with the preset band and pump code, as the transistor loop bench does.
    The preset vtune is moved onto the model's own target frequency (the bench's calibration does the
    same on transistors), the divider is released, and the detector's clear is released half a
    nanosecond after the reference edge before the step, so the first comparison is the stepped one.
    pump_scale multiplies the pump code's current.
    """
    if not pump_scale > 0:
        raise FitError(f"pump scale {pump_scale} must be positive")
    target = n * REFERENCE_HZ
    lock = fit.vtune_for(band, target, low=max(fit.ring_vtune[0], vtune - 0.15),
                         high=min(fit.ring_vtune[-1], vtune + 0.15))
    period = 1 / target
    launch_edges = n + fit.divide_offset_edges

    # Place the start phase and the divider release so that the stepped divider edge lands step_s early
    stepped = 2
    while True:
        position = (stepped * PERIOD - step_s - fit.divider_delay_s) / period
        launch = math.ceil(position)
        start_phase = launch - position
        released = launch - launch_edges
        if released >= 1:
            break
        stepped += 1
    release = (released + 0.5 - start_phase) * period
    clear = (stepped - 1) * PERIOD + 0.5e-9
    if release >= clear:
        raise FitError("the divider cannot be released before the detector's clear")

    synth = Synthesizer(fit, start_phase=start_phase, vtune=lock)
    synth.pump_scale = pump_scale
    held = Controls(band=band, icp=icp, bias_en=1, cnt_rst=1, cnt_en=1, cnt_div=1, cnt_ld=n // PRESCALE,
                    cnt_s=n % PRESCALE, pfd_clr=1, pump_en=0, win_clr=1)
    synth.advance(held, release)
    running = replace(held, cnt_rst=0)
    synth.advance(running, clear)
    closed = replace(running, pfd_clr=0, pump_en=1)
    edge = stepped
    while len(synth.comparisons) < cycles:
        if edge > stepped + 4 * cycles:
            raise FitError(f"the model gave {len(synth.comparisons)} comparisons in {4 * cycles} cycles: "
                           "the loop slipped")
        synth.advance(closed, edge * PERIOD + PERIOD / 2)
        edge += 1
    first_time, first_error = synth.comparisons[0]
    if abs(first_time - stepped * PERIOD) > 1e-15 or abs(first_error + step_s) > 1e-12:
        raise FitError(f"the first comparison came at {first_time:.4g} s with {first_error * 1e12:.2f} ps, "
                       f"not at {stepped * PERIOD:.4g} s with {-step_s * 1e12:.2f} ps")
    return numpy.array([error for _, error in synth.comparisons[:cycles]])
