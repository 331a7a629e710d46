"""Restart of the ring, div2 and divider on one reference edge, for the divider bench."""
from pathlib import Path

import numpy as np

import measure
import spicerun

DECK = Path(__file__).resolve().parent / "divider_restart.sp"

# Coarse codes near 3.0, 4.0 and 5.0 GHz with 24 fine units, each with its M, by corner.
CODES = {
    "typical": {"low": (66, 6), "mid": (91, 8), "high": (106, 10)},
    "slow": {"low": (101, 6), "mid": (117, 8), "high": (126, 10)},
    "fast": {"low": (5, 6), "mid": (47, 8), "high": (72, 10)},
}
# Ring run before the stop, so the bias line and its decap have settled. Against a ring
# run 30 ns the lags moved under 0.4 ps at typical and fast, and 0.6 to 1.0 ps at slow,
# whose 20 ns is what the CPU budget allows there.
SETTLE = {"typical": 14e-9, "slow": 20e-9, "fast": 12e-9}
SETTLED_FRACTION = 2e-4        # the last two counts of DCO periods before a stop agree this closely
# div2 and the counter stay in reset until two counts before the stop, which saves a fifth
# of the CPU while they wait. They load the ring only through clk_dco.
DIVIDER_LEAD = 8.5e-9
REFERENCE = 4e-9               # the ring and the count stay stopped for one reference period
RISES = (3, 4)                 # clk_div rises whose lag is taken, after the ring has recovered
RESTART_LIMIT = 4e-9           # the first clk_div came 0.31 to 0.50 ns after a release
SLOWEST_PERIOD = 0.4e-9        # the low code's DCO period is near 335 ps at every corner
BIAS_LIMIT = 20e-9
EDGE = 20e-12
PIN_SKEW = 2e-12               # the pins of one instant have identical sources and loads
PHASES = 8
HOLD_PERIODS = 1               # divider reset held this long before each release of the chain
RELEASE_RUN = 0.1e-9           # divider reset released after the start in the shorter decks
SPREAD_STOP = 1.25e-9          # five DCO periods after the start at mid code
RELEASE_SETTLED = 0.5e-9       # the ring's first two periods after its start run 0.5 % short
RELEASE_PERIOD_RUN = 1.8e-9
# Compared once at fast, mid code, ring run 20 ns, against a 0.5 ps cap: the third and
# fourth rises lagged +0.31 and +0.39 ps at 2 ps, +0.69 and +0.87 at 2.5 ps and +0.98 and
# +1.15 at 3 ps, and 4, 5 and 6 ps stopped on 'timestep too small'.
MAX_STEP = 2e-12
NAMES = ["bias_en", "dco_en", "div_rst_n", "clk_dco", "clk_half", "clk_div"]


class RestartError(RuntimeError):
    pass


def corner(header):
    """The corner that signoff names on the header's first line."""
    words = Path(header).read_text().split("\n", 1)[0].split()
    name = words[1] if len(words) > 1 and words[0] == "*" else ""
    if name not in CODES:
        raise RestartError(f"no restart codes for corner '{name}'")
    return name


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


def simulate(name, header, netlist, vdd, code, ratio, pins, stop, conditions=()):
    folder = spicerun.run_folder(name)
    text = fill(header, netlist, vdd, code, ratio, pins, stop, f"{name}.dat", conditions)
    spicerun.run(text, folder, name)
    wave = spicerun.read_wrdata(folder / f"{name}.dat", NAMES)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    wave = {key: column[keep] for key, column in wave.items()}
    wave["cpu"] = spicerun.cpu_seconds(folder)
    return wave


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


def settled_period(edges, moment, count, since):
    """Mean period over the last count DCO periods before moment, and its change from the count before.

    Both counts must lie after since and agree within SETTLED_FRACTION, or the
    ring's bias line has not settled.
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < moment]
    if before.size < 2 * count + 1 or before[-2 * count - 1] <= since:
        raise measure.MeasurementError(f"fewer than two counts of {count} DCO periods before {moment:g} s")
    last = (before[-1] - before[-count - 1]) / count
    earlier = (before[-count - 1] - before[-2 * count - 1]) / count
    change = last / earlier - 1
    if abs(change) > SETTLED_FRACTION:
        raise measure.MeasurementError(f"the DCO period moved {100 * change:+.4f} % between the last two counts "
                                       f"before the stop at {moment:g} s, more than {100 * SETTLED_FRACTION:g} %")
    return float(last), float(change)


def phase(edges, moment, period):
    """Fraction of a period from the last edge before moment."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= moment]
    if before.size == 0:
        raise measure.MeasurementError(f"no edge before {moment:g} s")
    return float((moment - before[-1]) / period)


def grid_lag(rises, moment, which, count, period):
    """Lag of the which-th clk_div rise after moment behind moment plus which - 1 counts of the period."""
    rises = np.asarray(rises, dtype=float)
    later = rises[rises > moment]
    if which < 1 or later.size < which:
        raise measure.MeasurementError(f"only {later.size} clk_div rises after the restart, {which} needed")
    return float(later[which - 1] - moment - (which - 1) * count * period)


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

def stop_and_release(header, netlist, vdd, code, ratio, stop_at, divider_run, rises):
    """Ring and count stopped together at stop_at for a reference period, then released
    on one instant, up to the given clk_div rise after the release."""
    release = stop_at + REFERENCE
    pins = {"bias_en": ([], 1), "dco_en": ([(stop_at, 0), (release, 1)], 1),
            "div_rst_n": ([(divider_run, 1), (stop_at, 0), (release, 1)], 0)}
    high, low = f"v(clk_div) > {0.8 * vdd:.4g}", f"v(clk_div) < {0.2 * vdd:.4g}"
    halt = [f"time > {release:.6e} when {high}"] + [low, high] * (rises - 1)
    end = release + RESTART_LIMIT + (rises - 1) * 2 * ratio * SLOWEST_PERIOD
    wave = simulate(f"restart_{code}_{round(stop_at * 1e15)}", header, netlist, vdd, code, ratio, pins, end, halt)
    time = wave["time"]
    stopped = instant(time, [wave["dco_en"], wave["div_rst_n"]], vdd, divider_run + EDGE, "fall")
    return {"dco": measure.edges(time, wave["clk_dco"], vdd / 2, "rise"),
            "clk_div": measure.edges(time, wave["clk_div"], vdd / 2, "rise"), "stopped": stopped,
            "moment": instant(time, [wave["dco_en"], wave["div_rst_n"]], vdd, stopped + EDGE), "cpu": wave["cpu"]}


def restart(header, netlist, vdd, code, ratio, settle):
    """Restart after the ring has run settle, with the lags of the RISES behind counts of
    the DCO period over the last count before the stop."""
    count = 2 * ratio
    divider_run = settle - DIVIDER_LEAD
    run = stop_and_release(header, netlist, vdd, code, ratio, settle, divider_run, max(RISES))
    period, change = settled_period(run["dco"], run["stopped"], count, divider_run + EDGE)
    return {"delay": first_after(run["clk_div"], run["moment"], RESTART_LIMIT), "period": period,
            "change": change, "phase": phase(run["dco"], run["stopped"], period), "cpu": run["cpu"],
            "lags": {which: grid_lag(run["clk_div"], run["moment"], which, count, period) for which in RISES}}


def spread_restarts(header, netlist, vdd, code, ratio):
    """Delays to the first clk_div rise of two restarts half a DCO period apart, the ring
    phases of their stops, and their CPU.

    Both decks run the same ring up to the earlier stop, so the two phases are
    exactly half a period apart. A stop on the settled ring would cost a fourth
    settled run, because the ring's phase after a restart is known only once
    the run is over. This ring has run SPREAD_STOP, the same for both stops.
    """
    first = stop_and_release(header, netlist, vdd, code, ratio, SPREAD_STOP, RELEASE_RUN, 1)
    before = first["dco"][first["dco"] < first["stopped"]]
    if before.size < 2:
        raise measure.MeasurementError(f"fewer than two DCO rises before {SPREAD_STOP:g} s")
    period = float(before[-1] - before[-2])
    second = stop_and_release(header, netlist, vdd, code, ratio, SPREAD_STOP - period / 2, RELEASE_RUN, 1)
    runs = (first, second)
    return ([first_after(run["clk_div"], run["moment"], RESTART_LIMIT) for run in runs],
            [phase(run["dco"], run["stopped"], period) for run in runs], sum(run["cpu"] for run in runs))


def release_period(header, netlist, vdd, code, ratio):
    """Running period of the ring started as in the releases deck, before RELEASE_PERIOD_RUN."""
    pins = {"bias_en": ([], 1), "dco_en": ([], 1), "div_rst_n": ([(RELEASE_RUN, 1)], 0)}
    wave = simulate("release_period", header, netlist, vdd, code, ratio, pins, RELEASE_PERIOD_RUN)
    dco = measure.edges(wave["time"], wave["clk_dco"], vdd / 2, "rise")
    return running_period(dco, RELEASE_SETTLED, RELEASE_PERIOD_RUN)


def divider_releases(header, netlist, vdd, code, ratio, period):
    """div_rst_n alone released with the ring running, at PHASES ring phases.

    Each release follows HOLD_PERIODS of reset. A count that misses div2's first
    clock starts two DCO periods late, so the first clk_div rise can come up to
    2.25 periods and a clock-to-out delay after the release, and 2.5 periods and
    75 ps are left for it.
    """
    hold, wait = HOLD_PERIODS * period, 2.5 * period + 75e-12
    releases = release_times(RELEASE_SETTLED + hold, period, hold, wait)
    changes = [(RELEASE_RUN, 1)]
    for release in releases:
        changes += [(release - hold, 0), (release, 1)]
    pins = {"bias_en": ([], 1), "dco_en": ([], 1), "div_rst_n": (changes, 0)}
    wave = simulate("releases", header, netlist, vdd, code, ratio, pins, releases[-1] + wait)
    time = wave["time"]
    dco = measure.edges(time, wave["clk_dco"], vdd / 2, "rise")
    div = measure.edges(time, wave["clk_div"], vdd / 2, "rise")
    delays, phases = [], []
    for release in releases:
        moment = instant(time, [wave["div_rst_n"]], vdd, release - EDGE)
        delays.append(first_after(div, moment, wait))
        phases.append(phase(dco, moment, period))
    return delays, phases


def ring_start(header, netlist, vdd, code, ratio, stop_at=RELEASE_SETTLED):
    """bias_en and dco_en low together for a reference period: time to the first clk_dco rise."""
    release = stop_at + REFERENCE
    pins = {"bias_en": ([(stop_at, 0), (release, 1)], 1), "dco_en": ([(stop_at, 0), (release, 1)], 1),
            "div_rst_n": ([], 0)}
    # The parked clock is high, so the run pauses at its first fall and ends at the rise after it.
    halt = [f"time > {release:.6e} when v(clk_dco) < {0.2 * vdd:.4g}", f"v(clk_dco) > {0.8 * vdd:.4g}"]
    wave = simulate("ring_start", header, netlist, vdd, code, ratio, pins, release + BIAS_LIMIT, halt)
    time = wave["time"]
    stopped = instant(time, [wave["bias_en"], wave["dco_en"]], vdd, EDGE, "fall")
    moment = instant(time, [wave["bias_en"], wave["dco_en"]], vdd, stopped + EDGE)
    return first_after(measure.edges(time, wave["clk_dco"], vdd / 2, "rise"), moment, BIAS_LIMIT)
