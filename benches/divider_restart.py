"""Restart of the ring, div2 and divider on one reference edge, for the divider bench."""
from pathlib import Path

import numpy as np

import measure
import spicerun

DECK = Path(__file__).resolve().parent / "divider_restart.sp"

# Coarse codes near 3.0, 4.0 and 5.0 GHz at typical with 24 fine units, each with its M.
CODES = {"low": (66, 6), "mid": (91, 8), "high": (106, 10)}
REFERENCE = 4e-9               # the ring and the count stay stopped for one reference period
DIVIDER_RUN = 0.1e-9           # divider reset released after the start, so div2 runs before the stop
SETTLED = 0.5e-9               # the ring's first two periods after its start run 0.5 % short
FIRST_STOP = 1.8e-9            # three periods after SETTLED at 2.6 GHz, the mid code at slow
# The other codes stop after this many mid-code periods. The low code's period is 1.30 to
# 1.35 times the mid code's at every corner, and the high code's 0.8 times, so each
# leaves three of its own periods.
STOP_PERIODS = {"low": 4.5, "high": 3.0}
RESTART_LIMIT = 4e-9           # the first clk_div came 0.24 to 0.69 ns after a release
SLOWEST_PERIOD = 0.6e-9        # the low code's DCO period at slow is 0.53 ns
BIAS_LIMIT = 20e-9
EDGE = 20e-12
PIN_SKEW = 2e-12               # the pins of one instant have identical sources and loads
PHASES = 8
HOLD_PERIODS = 1               # divider reset held this long before each release of the chain
MAX_STEP = 3e-12
NAMES = ["bias_en", "dco_en", "div_rst_n", "clk_dco", "clk_half", "clk_div"]


class RestartError(RuntimeError):
    pass


# DECK

def pin_pwl(changes, initial, vdd):
    """PWL points of a logic pin with 20 ps edges centred on each (time, level) change."""
    points = [(0.0, initial)]
    for time, level in changes:
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]
    return " ".join(f"{time:.6e} {level * vdd:.4g}" for time, level in points)


def halts(conditions):
    """Control lines that pause the run at each condition in turn, the last one ending it."""
    if not conditions:
        return "", ""
    later = [f"delete all\nstop when {condition}\nresume" for condition in conditions[1:]]
    return f"stop when {conditions[0]}", "\n".join(later)


def fill(header, netlist, vdd, code, ratio, pins, stop, data, conditions=()):
    text = DECK.read_text()
    before, after = halts(list(conditions))
    fields = {"HEADER": str(Path(header).resolve()), "NETLIST": str(Path(netlist).resolve()),
              "VDD": f"{vdd:.4g}", "STOP": f"{stop:.6e}", "STEP": f"{MAX_STEP:.3e}", "DATA": data,
              "HALT": before, "RESUME": after}
    fields.update({f"C{bit}": "coarse_off" if (code >> bit) & 1 else "coarse_on" for bit in range(7)})
    fields.update({f"M{bit}": "code_hi" if (ratio >> bit) & 1 else "code_lo" for bit in range(4)})
    fields.update({name.upper(): pin_pwl(changes, initial, vdd) for name, (changes, initial) in pins.items()})
    for key, value in fields.items():
        if f"@{key}@" not in text:
            raise RestartError(f"restart deck has no field {key}")
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise RestartError("restart deck has unfilled fields")
    return text


def simulate(name, header, netlist, vdd, label, pins, stop, conditions=()):
    code, ratio = CODES[label]
    folder = spicerun.run_folder(name)
    text = fill(header, netlist, vdd, code, ratio, pins, stop, f"{name}.dat", conditions)
    spicerun.run(text, folder, name)
    wave = spicerun.read_wrdata(folder / f"{name}.dat", NAMES)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    return {key: column[keep] for key, column in wave.items()}


# MEASUREMENTS

def instant(time, pins, vdd, after, direction="rise"):
    """Common 50 % crossing of the pins after a time; they must agree within PIN_SKEW."""
    crossings = []
    for pin in pins:
        found = measure.edges(time, pin, vdd / 2, direction)
        found = found[found > after]
        if found.size == 0:
            raise measure.MeasurementError(f"a pin has no {direction} after {after:g} s")
        crossings.append(found[0])
    if max(crossings) - min(crossings) > PIN_SKEW:
        raise measure.MeasurementError(f"pins cross {1e12 * (max(crossings) - min(crossings)):.1f} ps apart")
    return float(np.mean(crossings))


def first_after(edges, moment, limit):
    """Time from moment to the first edge after it, which must come within limit."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > moment]
    if later.size == 0 or later[0] - moment > limit:
        raise measure.MeasurementError(f"no edge within {limit:g} s after {moment:g} s")
    return float(later[0] - moment)


def running_period(edges, start, end):
    """Mean period of the edges in (start, end), at least two periods."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges < end)]
    if inside.size < 3:
        raise measure.MeasurementError(f"only {inside.size} edges between {start:g} and {end:g} s")
    return float(np.mean(np.diff(inside)))


def phase(edges, moment, period):
    """Fraction of a period from the last edge before moment."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= moment]
    if before.size == 0:
        raise measure.MeasurementError(f"no edge before {moment:g} s")
    return float((moment - before[-1]) / period)


def lag_line(periods, lags):
    """Least-squares line lag = fixed + periods x DCO period, both in ps, over at least two codes."""
    periods, lags = np.asarray(periods, dtype=float), np.asarray(lags, dtype=float)
    if periods.size < 2 or periods.size != lags.size or np.ptp(periods) <= 0:
        raise measure.MeasurementError("a lag line needs two codes of different periods")
    slope, fixed = np.polyfit(periods, lags, 1)
    return float(fixed), float(slope)


def spread(delays):
    delays = list(delays)
    if len(delays) < 2:
        raise measure.MeasurementError("a spread needs two delays")
    return max(delays) - min(delays)


def release_times(first, period, hold, wait, count=PHASES):
    """Releases whose ring phases step by 1/count of a period, each after hold plus wait."""
    spacing = period * (np.ceil((hold + wait) / period) + 1 / count)
    return [first + index * spacing for index in range(count)]


# RUNS

def stop_time(label, mid_period):
    return SETTLED + STOP_PERIODS[label] * mid_period


def earlier_stop(stop_at, period):
    """A stop half a period out of phase with stop_at, as early as SETTLED allows."""
    shift = period / 2 + period * np.floor((stop_at - SETTLED - period / 2) / period)
    if shift <= 0:
        raise measure.MeasurementError(f"no whole period between {SETTLED:g} s and the stop at {stop_at:g} s")
    return stop_at - shift


def restart(header, netlist, vdd, label, stop_at=FIRST_STOP, period=None, settle=True):
    """Ring and count stopped together for a reference period, then released on one instant.

    The running period is measured before the stop unless a period is given.
    With settle, the run goes on to the third clk_div rise, whose lag behind
    the instant, less two counts of the running period, is what the loop
    sees once the bias line has recovered from the restart.
    """
    release = stop_at + REFERENCE
    ratio = CODES[label][1]
    pins = {"bias_en": ([], 1), "dco_en": ([(stop_at, 0), (release, 1)], 1),
            "div_rst_n": ([(DIVIDER_RUN, 1), (stop_at, 0), (release, 1)], 0)}
    high, low = f"v(clk_div) > {0.8 * vdd:.4g}", f"v(clk_div) < {0.2 * vdd:.4g}"
    halt = [f"time > {release:.6e} when {high}"]
    end = release + RESTART_LIMIT
    if settle:
        halt += [low, high, low, high]
        end += 2 * 2 * ratio * SLOWEST_PERIOD
    wave = simulate(f"restart_{label}_{round(stop_at * 1e15)}", header, netlist, vdd, label, pins, end, halt)
    time = wave["time"]
    dco = measure.edges(time, wave["clk_dco"], vdd / 2, "rise")
    period = running_period(dco, SETTLED, stop_at) if period is None else period
    stopped = instant(time, [wave["dco_en"], wave["div_rst_n"]], vdd, DIVIDER_RUN + EDGE, "fall")
    moment = instant(time, [wave["dco_en"], wave["div_rst_n"]], vdd, stopped + EDGE)
    rises = measure.edges(time, wave["clk_div"], vdd / 2, "rise")
    result = {"delay": first_after(rises, moment, RESTART_LIMIT), "period": period,
              "phase": phase(dco, stopped, period)}
    if settle:
        result["lag"] = settled_lag(rises, dco, moment, 2 * ratio, 3)
    return result


def settled_lag(rises, dco, moment, ratio, which):
    """Lag of the which-th clk_div rise after moment behind moment plus which - 1 counts.

    A count is ratio DCO periods at the running period between the last two
    of those rises, where the ring has settled after its restart. The ring's
    period before the stop is not used, because a ring started from initial
    conditions is still about 0.4 % short there.
    """
    rises = np.asarray(rises, dtype=float)
    later = rises[rises > moment]
    if later.size < which or which < 2:
        raise measure.MeasurementError(f"only {later.size} clk_div rises after the restart, {which} needed")
    period = running_period(dco, later[which - 2], later[which - 1])
    return float(later[which - 1] - moment - (which - 1) * ratio * period)


def divider_releases(header, netlist, vdd, period):
    """div_rst_n alone released with the ring running at mid code, at PHASES ring phases.

    Each release follows HOLD_PERIODS of reset. A count that misses div2's first
    clock starts two DCO periods late, so the first clk_div rise can come up to
    2.25 periods and a clock-to-out delay after the release, and 2.5 periods and
    75 ps are left for it.
    """
    hold, wait = HOLD_PERIODS * period, 2.5 * period + 75e-12
    releases = release_times(SETTLED + hold, period, hold, wait)
    changes = [(DIVIDER_RUN, 1)]
    for release in releases:
        changes += [(release - hold, 0), (release, 1)]
    pins = {"bias_en": ([], 1), "dco_en": ([], 1), "div_rst_n": (changes, 0)}
    wave = simulate("releases", header, netlist, vdd, "mid", pins, releases[-1] + wait)
    time = wave["time"]
    dco = measure.edges(time, wave["clk_dco"], vdd / 2, "rise")
    div = measure.edges(time, wave["clk_div"], vdd / 2, "rise")
    delays, phases = [], []
    for release in releases:
        moment = instant(time, [wave["div_rst_n"]], vdd, release - EDGE)
        delays.append(first_after(div, moment, wait))
        phases.append(phase(dco, moment, period))
    return delays, phases


def ring_start(header, netlist, vdd, stop_at=SETTLED):
    """bias_en and dco_en low together for a reference period: time to the first clk_dco rise."""
    release = stop_at + REFERENCE
    pins = {"bias_en": ([(stop_at, 0), (release, 1)], 1), "dco_en": ([(stop_at, 0), (release, 1)], 1),
            "div_rst_n": ([], 0)}
    # The parked clock is high, so the run pauses at its first fall and ends at the rise after it.
    halt = [f"time > {release:.6e} when v(clk_dco) < {0.2 * vdd:.4g}", f"v(clk_dco) > {0.8 * vdd:.4g}"]
    wave = simulate("ring_start", header, netlist, vdd, "mid", pins, release + BIAS_LIMIT, halt)
    time = wave["time"]
    stopped = instant(time, [wave["bias_en"], wave["dco_en"]], vdd, EDGE, "fall")
    moment = instant(time, [wave["bias_en"], wave["dco_en"]], vdd, stopped + EDGE)
    return first_after(measure.edges(time, wave["clk_dco"], vdd / 2, "rise"), moment, BIAS_LIMIT)
