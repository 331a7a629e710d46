"""Event-based oscillator, dividers and converter for the logic bench's closed loops."""
import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

from . import dco, tdc

SEQUENCES = {                           # s0 first, one pattern a position
    6: ("10000", "11000", "11100", "01100", "00100", "00000"),
    7: ("10000", "11000", "11100", "11110", "01110", "00110", "00010"),
    8: ("10000", "11000", "11100", "11110", "01110", "00110", "00010", "00000"),
    9: ("10000", "11000", "11100", "11110", "11111", "01111", "00111", "00011", "00001"),
    10: ("10000", "11000", "11100", "11110", "11111", "01111", "00111", "00011", "00001", "00000"),
}
PATTERNS = {modulus: tuple(int(text[::-1], 2) for text in texts) for modulus, texts in SEQUENCES.items()}
RISE_POSITION = 0
FALL_POSITION = {modulus: (modulus + 1) // 2 for modulus in SEQUENCES}
# The counter holds 00000 in reset and takes 10000 on its first clock. The
# phase restarts just below 0, so that clock falls at phase 0 and the state
# before it reads as the count before the first.
RESET_PHASE = -1e-6
NOISE_STEP = 1e-9
NOISE_BLOCK = 8192
RESET_CODES = {"coarse": 64, "fine_count": 24, "m": 8, "g": 0b0010, "cal": 0,
               "dco_en": 0, "div_rst_n": 0, "bias_en": 0}


def pattern(modulus, position):
    """Divider state as an int, bit i = s_i."""
    return PATTERNS[modulus][position]


def clock_high(modulus, position):
    """clk_div is s0 from its own flop on the same input, so it rises as the count enters 10000."""
    return RISE_POSITION <= position < FALL_POSITION[modulus]


@dataclass(frozen=True)
class Segment:
    start: float                        # s
    phase: float                        # DCO/2 periods since the restart, at start
    rate: float                         # DCO/2 frequency in Hz, 0 when stopped or in reset
    dco_hz: float                       # 0 when the DCO is off
    running_from: float                 # the phase holds until then
    cycle_start: int                    # phase at which the divider cycle in progress began
    cycle_modulus: int
    modulus: int                        # M taken at each wrap inside the segment
    reset: bool
    codes: dict
    multiplier: float                   # supply and temperature
    bias_from: float                    # bias_en rise, inf while low
    run_from: float                     # first counter clock, inf while stopped
    ring_phase: float                   # DCO periods, whole at each rising edge into div2
    ring_time: float                    # the ring phase holds until then
    ring_hz: float                      # 0 while the ring is parked


class Plant:
    """DCO, div2, the Johnson counter and the TDC, driven by the logic's codes.

    Times are in seconds. The phase is counted in DCO/2 periods from the last
    divider restart and is piecewise linear between code changes, with the
    corner's phase noise as a fractional frequency held for 1 ns at a time.
    Every query is a pure function of the codes applied so far, so a
    conversion may look past the last edge the bench has advanced to.
    """

    def __init__(self, params, seed=1, noise=1.0, tdc_jitter_s=0.0, law=None, ring_phase=0.0,
                 div2_reset=True, shared_enable=False):
        self.params = params
        self.law = law or dco.FrequencyLaw(params)
        self.divider_delay = params["divider_delay_ps"] * 1e-12
        self.restart_delay = params["restart_delay_ps"] * 1e-12
        self.restart_periods = params["restart_periods"]
        self.release_delay = params["release_delay_ps"] * 1e-12
        self.ring_start_bias = params["ring_start_bias_ns"] * 1e-9

        # pll_core as built: whether div2 takes the divider reset and whether
        # one enable serves the bias and the ring. ring_phase (0 to 1 of a div2
        # cycle) stands for the ring's phase at a divider release, which no
        # model of the search holds to a fraction of a period.
        self.div2_reset = div2_reset
        self.shared_enable = shared_enable
        self.ring_offset = 2 * ring_phase
        self.bias_settle = params["bias_settle_ns"] * 1e-9
        self.bias_error = params["bias_start_error_pct"] / 100
        self.wrap_skew_s = 0.0
        noise_seed, tdc_seed = np.random.SeedSequence(seed).spawn(2)
        self.tdc_rng = np.random.default_rng(tdc_seed)
        self.tdc_jitter_s = tdc_jitter_s
        self.noise = None
        if noise > 0:
            self.noise = dco.FrequencyNoise(params, np.random.default_rng(noise_seed), NOISE_STEP, noise)
        self.integral = np.zeros(1)     # integral of the fractional noise at each 1 ns step
        self.fractional = np.zeros(0)
        self.multiplier = 1.0
        codes = dict(RESET_CODES)
        self.segments = [Segment(0.0, RESET_PHASE, 0.0, 0.0, math.inf, 0, codes["m"], codes["m"], True, codes,
                                 1.0, math.inf, math.inf, 0.0, 0.0, 0.0)]
        self.starts = [0.0]

    # INPUTS

    def apply(self, time_s, codes):
        """Codes from time_s on; codes may hold any of the keys of RESET_CODES.

        A call earlier than the last one rewrites what follows it.
        """
        unknown = set(codes) - set(RESET_CODES)
        if unknown:
            raise KeyError(f"unknown codes {sorted(unknown)}")
        if time_s < self.segments[0].start:
            raise ValueError("time before the plant's start")
        before = self._segment(time_s)
        merged = dict(before.codes)
        merged.update({key: int(value) for key, value in codes.items()})
        if merged["m"] not in SEQUENCES:
            raise ValueError(f"modulus {merged['m']} is not 6..10")
        phase = self._phase(before, time_s)
        cycle_start, cycle_modulus = self._cycle(before, phase)

        bias_on = merged["dco_en"] if self.shared_enable else merged["bias_en"]
        bias_was_on = before.codes["dco_en"] if self.shared_enable else before.codes["bias_en"]
        bias_from = before.bias_from
        if bias_on and not bias_was_on:
            bias_from = time_s
        elif not bias_on:
            bias_from = math.inf
        reset = not merged["div_rst_n"]
        dco_on = bool(merged["dco_en"] and bias_on)
        running = dco_on and not reset
        frequency = self._frequency(merged, 1.0) if dco_on else 0.0
        ring_phase, ring_time = self._ring(before, time_s), time_s
        if dco_on and (before.ring_hz == 0 or time_s < before.ring_time):
            if before.ring_hz == 0:
                ring_phase, ring_time = math.floor(ring_phase) + 1, self._first_edge(time_s, bias_from, frequency)
            else:
                ring_phase, ring_time = before.ring_phase, before.ring_time
        ring_hz = frequency
        if math.isfinite(before.run_from) and running:
            run_from = before.run_from
        elif running:
            run_from = self._first_clock(time_s, ring_phase, ring_time, frequency, before.ring_hz == 0)
        else:
            run_from = math.inf
        if reset:
            phase, cycle_start, cycle_modulus = RESET_PHASE, 0, merged["m"]
        elif merged["m"] != before.codes["m"] and math.floor(phase) == cycle_start and phase >= 0:
            # The modulus latches are open through 10000, so a change there acts on this count.
            cycle_modulus = merged["m"]

        # restart from the phase in hand, split where the bias settles
        self._truncate(time_s)
        base = Segment(time_s, phase, 0.0, 0.0, max(time_s, run_from), cycle_start, cycle_modulus, merged["m"], reset,
                       merged, self.multiplier, bias_from, run_from, ring_phase, ring_time, ring_hz)
        settled = bias_from + self.bias_settle
        if dco_on and time_s < settled:
            slow = self._frequency(merged, 1 + self.bias_error)
            first = replace(base, dco_hz=slow, rate=slow / 2 if running else 0.0, ring_hz=slow)
            self._append(first)
            settled_phase = self._phase(first, settled)
            start, modulus = self._cycle(first, settled_phase)
            self._append(replace(first, start=settled, phase=settled_phase, dco_hz=frequency,
                                 rate=frequency / 2 if running else 0.0, running_from=max(settled, run_from),
                                 cycle_start=start, cycle_modulus=modulus, ring_phase=self._ring(first, settled),
                                 ring_time=max(settled, ring_time), ring_hz=frequency))
        else:
            self._append(replace(base, dco_hz=frequency, rate=frequency / 2 if running else 0.0))

    def drift(self, supply_frac, temp_c=None, time_s=None):
        """Frequency multiplier for a supply change (0.01 is 1 % up) and an absolute temperature.

        It takes effect at time_s, or at the next apply when time_s is None.
        """
        self.multiplier = dco.drift(self.params, supply_frac, temp_c)
        if time_s is not None:
            self.apply(time_s, {})
        return self.multiplier

    def place(self, frequency_hz, coarse, fine_count):
        """Scale the frequency law so that these codes give frequency_hz, from the next apply on."""
        return self.law.place(frequency_hz, coarse, fine_count)

    # OUTPUTS

    def advance(self, t0, t1):
        """clk_div edges in [t0, t1) as (time_s, level)."""
        delay = self.divider_delay
        start, stop = t0 - delay, t1 - delay
        level = self._level(start)
        edges = []
        index = max(self._index(start), 0)
        while index < len(self.segments) and self.segments[index].start < stop:
            segment = self.segments[index]
            end = self.segments[index + 1].start if index + 1 < len(self.segments) else math.inf
            low, high = max(segment.start, start), min(end, stop)
            index += 1
            if low >= high:
                continue
            if segment.start >= start:
                now = self._level_in(segment, segment.start)
                if now != level:
                    edges.append((segment.start + delay, now))
                    level = now
            if segment.reset or segment.rate == 0 or high <= segment.running_from:
                continue
            first = math.ceil(self._phase(segment, low))
            last = math.ceil(self._phase(segment, high))
            for count in range(first, last):
                cycle_start, modulus = self._cycle(segment, count)
                now = int(clock_high(modulus, count - cycle_start))
                if now != level:
                    edges.append((self._time(segment, count) + delay, now))
                    level = now
        return edges

    def state_at(self, time_s):
        """Divider state s4..s0 as an int (bit i = s_i) at time_s."""
        source = time_s - self.divider_delay
        segment = self._segment(source)
        if segment.reset:
            return 0
        phase = self._phase(segment, source)
        if phase < 0:
            return 0
        cycle_start, modulus = self._cycle(segment, phase)
        position = min(int(math.floor(phase - cycle_start)), modulus - 1)

        # For odd M the wrap changes two bits, and a sample inside the skew reads one of them moved.
        if position == 0 and self.wrap_skew_s and cycle_start > 0:
            wrapped = self._time(segment, cycle_start) if cycle_start >= segment.phase else -math.inf
            if source - wrapped < abs(self.wrap_skew_s):
                previous = self._cycle(segment, cycle_start - 0.5)[1]
                first, last = pattern(modulus, 0), pattern(previous, previous - 1)
                return first | last if self.wrap_skew_s > 0 else first & last
        return pattern(modulus, position)

    def phase_error(self, t_ref):
        """Last feedback rising edge up to the result time minus t_ref in s, or None without one."""
        valid = self.params["tdc_valid_ps"] * 1e-12
        window = self.params["tdc_window_ps"] * 1e-12
        rising = [time for time, level in self.advance(t_ref - window, t_ref + valid) if level]
        return rising[-1] - t_ref if rising else None

    def convert(self, t_ref, cal, g):
        """(qc, qf) thermometers for the reference edge at t_ref; g is the 4-bit fin pattern."""
        error = self.phase_error(t_ref)
        if error is not None and self.tdc_jitter_s:
            error += self.tdc_jitter_s * self.tdc_rng.standard_normal()
        coarse, fine = tdc.convert(self.params, error, tdc.gain_code(g), bool(cal))
        return tdc.thermometers(coarse, fine)

    def frequency(self, time_s):
        """DCO frequency in Hz at time_s, noise aside."""
        return self._segment(time_s).dco_hz

    # RESTARTS

    def _ring(self, segment, time_s):
        """Ring phase in DCO periods at time_s."""
        if segment.ring_hz == 0 or time_s <= segment.ring_time:
            return segment.ring_phase
        return segment.ring_phase + segment.ring_hz * (time_s - segment.ring_time)

    def _first_edge(self, time_s, bias_from, frequency):
        """First rising edge into div2 after the ring leaves its parked state at time_s.

        The restart delay is measured from the enable to clk_div, so the
        divider's own delay comes off. A bias that started less than its own
        start time ago holds the ring until then.
        """
        edge = time_s + self.restart_delay + self.restart_periods / frequency - self.divider_delay
        return max(edge, bias_from + self.ring_start_bias)

    def _first_clock(self, time_s, ring_phase, ring_time, frequency, restarted):
        """First counter clock once the divider and the ring both run from time_s.

        A div2 that takes the divider reset passes the first ring edge after
        its release; one that runs free passes every second edge, on the side
        that its own state gives.
        """
        step = 1 if self.div2_reset else 2
        if restarted:
            ready = ring_time
            offset = 0.0 if self.div2_reset else math.floor(self.ring_offset)
        else:
            ready = time_s + self.release_delay - self.divider_delay
            offset = self.ring_offset
        phase = ring_phase + frequency * max(ready - ring_time, 0.0) + offset
        whole = math.ceil(phase / step - 1e-9) * step
        return ring_time + (whole - offset - ring_phase) / frequency

    # SEGMENTS

    def _index(self, time_s):
        return bisect.bisect_right(self.starts, time_s) - 1

    def _segment(self, time_s):
        return self.segments[max(self._index(time_s), 0)]

    def _truncate(self, time_s):
        keep = bisect.bisect_left(self.starts, time_s)
        del self.segments[keep:]
        del self.starts[keep:]

    def _append(self, segment):
        self.segments.append(segment)
        self.starts.append(segment.start)

    def _frequency(self, codes, bias):
        return self.law.frequency(codes["coarse"], codes["fine_count"]) * bias * self.multiplier

    def _phase(self, segment, time_s):
        if segment.reset:
            return RESET_PHASE
        if segment.rate == 0 or time_s <= segment.running_from:
            return segment.phase
        elapsed = time_s - segment.running_from
        return segment.phase + segment.rate * (elapsed + self._noise(time_s) - self._noise(segment.running_from))

    def _time(self, segment, phase):
        """Time at which a running segment reaches phase."""
        target = (phase - segment.phase) / segment.rate
        base = self._noise(segment.running_from)
        time = segment.running_from + target
        for _ in range(4):
            time = segment.running_from + target - (self._noise(time) - base)
        return time

    def _cycle(self, segment, phase):
        """(phase at the cycle's start, M) for the divider cycle holding phase."""
        end = segment.cycle_start + segment.cycle_modulus
        if phase < end:
            return segment.cycle_start, segment.cycle_modulus
        whole = (int(math.floor(phase)) - end) // segment.modulus
        return end + whole * segment.modulus, segment.modulus

    def _level(self, time_s):
        return self._level_in(self._segment(time_s), time_s)

    def _level_in(self, segment, time_s):
        if segment.reset:
            return 0
        phase = self._phase(segment, time_s)
        cycle_start, modulus = self._cycle(segment, phase)
        return int(clock_high(modulus, int(math.floor(phase)) - cycle_start))

    # NOISE

    def _noise(self, time_s):
        """Integral of the fractional frequency noise from 0 to time_s, in s."""
        if self.noise is None or time_s <= 0:
            return 0.0
        step = int(time_s / NOISE_STEP)
        while step >= self.fractional.size:
            block = self.noise.draw(NOISE_BLOCK)
            self.fractional = np.concatenate([self.fractional, block])
            self.integral = np.concatenate([self.integral, self.integral[-1] + np.cumsum(block) * NOISE_STEP])
        return float(self.integral[step] + self.fractional[step] * (time_s - step * NOISE_STEP))
