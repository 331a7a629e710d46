#!/usr/bin/env python3
"""div2 and divider bench: counts, reload of M, speed, delay and power."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_restart  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CELLS = ("ref_buf", "code_inv", "div2", "divider", "dco", "bias")
STATE = ("s0", "s1", "s2", "s3", "s4")
RESET_RELEASE = 1.0e-9
GRID_RELEASE = 0.6e-9
RESET_TO_RST_B = 30e-12  # source to rst_b through the pad and the first inverter
EDGE = 10e-12
RAMP = 100e-12


class BenchError(RuntimeError):
    pass


# STIMULUS
# The operating point of these decks often fails with the kit's BSIM-CMG, so
# every deck starts at 0 V and ramps its supplies in 2 ps pieces (a larger
# step through the ramp stalls). Sources reach gates through a resistor with
# 10 fF of pad, because a source right on a gate has stalled runs part way.

def supply_pwl():
    pieces = int(RAMP / 2e-12)
    points = ["0 0"] + [f"{RAMP * k / pieces:.6e} {{vdd*{k / pieces:.4f}}}"
                        for k in range(1, pieces + 1)]
    return " ".join(points)


def edges_pwl(edges):
    """PWL points for (time, rising) edges, low before the first, ramps of 10 ps or less."""
    points = ["0 0"]
    for index, (time, rising) in enumerate(edges):
        gap = edges[index + 1][0] - time if index + 1 < len(edges) else 1e-9
        if index:
            gap = min(gap, time - edges[index - 1][0])
        ramp = min(EDGE, 0.3 * gap)
        low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        points.append(f"{time - ramp / 2:.6e} {low}")
        points.append(f"{time + ramp / 2:.6e} {high}")
    return " ".join(points)


def clock_source(name, node, start, segments):
    """A sine of running phase, squared up by the buffer that follows it.

    The phase is 0 at start and runs through each (duration, f_start, f_end)
    segment with the frequency moving linearly, so the source rises through
    mid-supply on whole cycles. It adds no breakpoints to the run.
    """
    table = [(0.0, -0.25), (start - 0.25 / segments[0][1], -0.25), (start, 0.0)]
    phase = 0.0
    origin = start
    for duration, f_start, f_end in segments:
        curve = (f_end - f_start) / (2 * duration)
        pieces = 1 if curve == 0 else max(1, int(duration / 20e-12))
        for piece in range(1, pieces + 1):
            local = duration * piece / pieces
            table.append((origin + local, phase + f_start * local + curve * local ** 2))
        phase += f_start * duration + curve * duration ** 2
        origin += duration
    points = ", ".join(f"{time:.6e}, {value:.9g}" for time, value in table)
    return f"b{name} {node} 0 v = {{vdd}}/2*(1+sin(2*pi*pwl(time, {points})))"


def level_pwl(changes, initial):
    """PWL text for a logic level with (time, value) changes and 20 ps edges."""
    points = ["0 0", f"{RAMP:.6e} {initial}"]
    value = initial
    for time, new in changes:
        points.append(f"{time:.6e} {value}")
        points.append(f"{time + 20e-12:.6e} {new}")
        value = new
    return " ".join(points)


def m_sources(schedule, initial):
    """Sources for m[3:0] from a list of (time, M) changes."""
    lines = []
    for bit in (3, 2, 1, 0):
        start = "{vdd}" if (initial >> bit) & 1 else "0"
        changes = [(time, "{vdd}" if (value >> bit) & 1 else "0") for time, value in schedule]
        lines.append(f"vm{bit} m{bit}_src 0 pwl({level_pwl(changes, start)})")
        lines.append(f"rm{bit} m{bit}_src m{bit}_pad {{1k*rspread}}")
        lines.append(f"cm{bit} m{bit}_pad 0 {{10f*cspread}}")
        lines.append(f"xm{bit}a vdd 0 m{bit}_pad m{bit}_b code_inv")
        lines.append(f"xm{bit}b vdd 0 m{bit}_b m{bit} code_inv")
    return "\n".join(lines)


def deck(title, header, netlist, clock, schedule, initial_m, stop, max_step, data, release):
    names = ["clk_dco", "half", "out", *STATE, "vdut", "idut"]
    probes = "v(clk_dco) v(half) v(out) " + " ".join(f"v({s})" for s in STATE) + " v(vdut) i(vdut)"
    state_loads = "\n".join(f"x{s}l vdd 0 {s} {s}_l code_inv" for s in STATE)
    text = f"""{title}
.include {header}
.include {netlist}

* SUPPLIES
vsup vdd 0 pwl({supply_pwl()})
vdut vdut 0 pwl({supply_pwl()})

* CLOCK
{clock}
rclk clk_src clk_pad {{100*rspread}}
cclk clk_pad 0 {{10f*cspread}}
xclk vdd 0 clk_pad clk_dco ref_buf

* CONTROLS
* Logic outputs reach the blocks as in the assembly, through two code inverters.
{m_sources(schedule, initial_m)}
vrst rst_src 0 pwl({level_pwl([] if release is None else [(release, "{vdd}")], "0")})
rrst rst_src rst_pad {{1k*rspread}}
crst rst_pad 0 {{10f*cspread}}
xrsta vdd 0 rst_pad rst_b code_inv
xrstb vdd 0 rst_b rst_n code_inv

* DEVICE UNDER TEST
xdiv2 vdut 0 clk_dco rst_b half div2
xdivider vdut 0 half m3 m2 m1 m0 rst_n out s4 s3 s2 s1 s0 divider

* LOADS
* TDC stop input as its 3-fin input inverter and a 2-fin inverter, with 1 fF of route
Nstop1p stop1 out vdd vdd pmos_rvt nfin=3
Nstop1n stop1 out 0 0 nmos_rvt nfin=3
Nstop2p stop2 stop1 vdd vdd pmos_rvt nfin=2
Nstop2n stop2 stop1 0 0 nmos_rvt nfin=2
Cstop1 stop1 0 {{cwire*cspread}}
Cstop2 stop2 0 {{cwire*cspread}}
Croute out 0 {{1f*cspread}}
{state_loads}

* The kit's default chgtol leaves the step control idle.
.options method=trap chgtol=1e-17
.tran 1p {stop:.6e} 0 {max_step:.6e}
.control
run
wrdata {data} {probes}
echo deck done
.endc
.end
"""
    return text, names


def simulate(name, header, netlist, clock, schedule, initial_m, stop, max_step, release):
    folder = spicerun.run_folder(name)
    data = f"{name}.dat"
    text, names = deck(f"divider bench {name}", header, netlist, clock, schedule,
                       initial_m, stop, max_step, data, release)
    spicerun.run(text, folder, name)
    return increasing(spicerun.read_wrdata(folder / data, names))


def increasing(wave):
    """Drops the repeated time points that ngspice writes at some breakpoints."""
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    if np.count_nonzero(~keep) > 0.01 * keep.size:
        raise BenchError(f"{np.count_nonzero(~keep)} repeated time points")
    return {name: column[keep] for name, column in wave.items()}


# ANALYSIS

def rising(wave, name, vdd):
    return measure.edges(wave["time"], wave[name], vdd / 2, "rise")


def m_at(schedule, initial, time):
    value = initial
    for when, new in schedule:
        if when <= time:
            value = new
    return value


def counts(wave, schedule, initial_m, vdd, after):
    """Each count of out in DCO cycles with the M it should have.

    A count loads m on the first divider clock after out rises, so the
    value of m at that clock is the expected M.
    """
    dco = rising(wave, "clk_dco", vdd)
    half = rising(wave, "half", vdd)
    out = rising(wave, "out", vdd)
    out = out[out > after]
    if out.size < 2:
        raise BenchError(f"only {out.size} rising edges of out after {after:g} s")
    found = []
    for start, end in zip(out[:-1], out[1:]):
        later = half[half > start]
        if later.size == 0:
            raise BenchError("no divider clock after an out edge")
        expected = m_at(schedule, initial_m, later[0])
        cycles = int(np.count_nonzero((dco > start) & (dco <= end)))
        found.append((start, end, expected, cycles))
    return found


def phases(wave, schedule, vdd):
    """Divider clocks from the start of the count in progress to each change of m."""
    half = rising(wave, "half", vdd)
    out = rising(wave, "out", vdd)
    seen = []
    for time, _ in schedule:
        before = out[out < time]
        if before.size == 0:
            raise BenchError(f"no out edge before the change at {time:g} s")
        start = half[half < before[-1]]
        if start.size == 0:
            raise BenchError("no divider clock before an out edge")
        seen.append(int(np.count_nonzero((half > start[-1]) & (half < time))))
    return seen


# PLANS

def plan(first, period, initial, moves, tail=2):
    """Times of m changes for a list of (new M, phase, idle counts) moves.

    first is the divider clock that starts the first count. Each change
    falls half a divider clock after the clock that ends its phase, so a
    change at phase 0 lands before the load and sets that same count.
    """
    schedule = []
    expected = []
    start = first
    current = initial
    for new, phase, idle in moves:
        if phase >= current:
            raise BenchError(f"phase {phase} does not exist in a count of {current}")
        for _ in range(idle):
            expected.append(current)
            start += current * period
        schedule.append((start + (phase + 0.5) * period, new))
        length = new if phase == 0 else current
        expected.append(length)
        start += length * period
        current = new
    for _ in range(tail):
        expected.append(current)
        start += current * period
    return schedule, expected, start


def reload_moves():
    """m moved 6 to 10 at phases 0 to 5 and 10 to 6 at phases 0 to 9, alternately."""
    up = [0, 1, 2, 3, 4, 5, 1, 3, 2, 4]
    moves = []
    for index in range(10):
        moves.append((10, up[index], 0))
        moves.append((6, index, 0))
    return moves


# RUNS

class Run:
    def __init__(self, name, header, netlist, vdd, frequency, max_step):
        self.name = name
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.frequency = frequency
        self.max_step = max_step
        self.period = 2 / frequency
        self.start = 0.2e-9

    def steady_clock(self, stop, extra=()):
        steady = stop - self.start - sum(duration for duration, _, _ in extra)
        return clock_source("clk", "clk_src", self.start,
                            [(steady, self.frequency, self.frequency), *extra])

    def grid(self):
        """Last DCO edge and div2's delay from a short run released at GRID_RELEASE."""
        stop = 1.6e-9
        wave = simulate(f"{self.name}_phase", self.header, self.netlist,
                        self.steady_clock(stop), [], 8, stop, self.max_step, release=GRID_RELEASE)
        dco = rising(wave, "clk_dco", self.vdd)
        half = rising(wave, "half", self.vdd)
        half = half[half > GRID_RELEASE]
        if half.size < 2:
            raise BenchError(f"div2 did not toggle in {self.name}_phase")
        return dco[-1], half[-1] - dco[dco < half[-1]][-1]

    def first_count(self, last_edge, delay):
        """Reset release and the divider clock that starts counting.

        div2 leaves reset with the divider, on the first DCO edge after rst_b
        falls. rst_b falls a quarter of a DCO period after an edge, well clear
        of the next one, so the count starts one DCO period after that edge.
        """
        dco_period = self.period / 2
        edge = last_edge
        while edge < RESET_RELEASE:
            edge += dco_period
        release = edge + dco_period / 4 - RESET_TO_RST_B
        return release, edge + dco_period + delay


def report_counts(found, label):
    wrong = [(start, expected, cycles) for start, _, expected, cycles in found
             if cycles != 2 * expected]
    for start, expected, cycles in wrong:
        print(f"{label}: count from {start * 1e9:.3f} ns took {cycles} DCO cycles, expected {2 * expected}")
    return len(wrong)


def missing(found, expected, label):
    if len(found) != len(expected):
        print(f"{label}: {len(found)} counts seen, {len(expected)} planned")
    return abs(len(found) - len(expected))


# Every deck runs at a 3 ps step, because 5 ps stalled the count and reload decks at
# the fast corner ('timestep too small' at clk_pad).

def run_count(header, netlist, vdd):
    """N = 16 at 4 GHz: counts, clock-to-out delay and power."""
    run = Run("count", header, netlist, vdd, 4e9, 3e-12)
    release, first = run.first_count(*run.grid())
    schedule, expected, end = plan(first, run.period, 8, [], tail=2)
    stop = end + 0.3e-9
    wave = simulate("count", header, netlist, run.steady_clock(stop), schedule, 8,
                    stop, run.max_step, release)
    found = counts(wave, schedule, 8, vdd, release)
    errors = report_counts(found, "count") + missing(found, expected, "count")

    dco = rising(wave, "clk_dco", vdd)
    half = rising(wave, "half", vdd)
    delays = []
    for edge in rising(wave, "out", vdd):
        if edge < release:
            continue
        launch = half[half < edge][-1]
        delays.append(edge - dco[dco < launch][-1])
    if max(delays) - min(delays) > 5e-12:
        raise BenchError(f"clock-to-out delay spreads over {1e12 * (max(delays) - min(delays)):.1f} ps")

    power = measure.average_power(wave["time"], vdd, wave["idut"], found[-2][0], found[-1][1])
    return {"count_errors": errors, "div_delay_ps": 1e12 * float(np.mean(delays)),
            "div_power_mw": 1e3 * power}


def run_reload(header, netlist, vdd):
    """Counts of 7, 9 and 8, then m moved between 6 and 10 at every phase, all at 10.6 GHz."""
    run = Run("reload", header, netlist, vdd, 10.6e9, 3e-12)
    release, first = run.first_count(*run.grid())
    fixed = [(9, 1, 1), (8, 1, 1), (6, 1, 0)]
    moves = fixed + reload_moves()
    schedule, expected, end = plan(first, run.period, 7, moves, tail=1)
    stop = end + 0.3e-9
    wave = simulate("reload", header, netlist, run.steady_clock(stop), schedule, 7,
                    stop, run.max_step, release)
    found = counts(wave, schedule, 7, vdd, release)
    boundary = schedule[len(fixed)][0] - run.period
    fixed_found = [item for item in found if item[1] < boundary]
    moved_found = [item for item in found if item[1] >= boundary]
    count_errors = report_counts(fixed_found, "reload")
    reload_errors = report_counts(moved_found, "reload") + missing(found, expected, "reload")

    seen = phases(wave, schedule, vdd)
    covered = {6: set(), 10: set()}
    old = 7
    for (_, new), phase in zip(schedule, seen):
        if old in covered and new in (6, 10) and new != old:
            covered[old].add(phase)
        old = new
    for old, got in covered.items():
        lost = set(range(old)) - got
        if lost:
            print(f"reload: m never moved from {old} at phases {sorted(lost)}")
        reload_errors += len(lost)

    dco = rising(wave, "clk_dco", vdd)
    half = rising(wave, "half", vdd)
    return {"count_errors": count_errors, "divider_reload_errors": reload_errors,
            "div2_fmax_ok": int(div2_failure(dco, half, release, stop) is None),
            "divider_fmax_ok": int(count_errors + reload_errors == 0)}


def div2_failure(dco, half, begin, finish):
    """Start of the first div2 period that does not hold exactly two DCO cycles."""
    edges = half[(half > begin) & (half < finish)]
    if edges.size < 3:
        return begin
    for start, end in zip(edges[:-1], edges[1:]):
        if np.count_nonzero((dco > start) & (dco <= end)) != 2:
            return start
    return None


def local_frequency(edges, time):
    """Mean frequency over the four edges before time."""
    near = edges[edges < time][-4:]
    if near.size < 2:
        raise BenchError(f"too few edges before {time:g} s for a frequency")
    return 1 / float(np.mean(np.diff(near)))


def next_state(state, m):
    """Johnson next state for one M, with the gating and correction of the netlist."""
    last = {6: 2, 7: 3, 8: 3, 9: 4, 10: 4}[m]
    if m % 2:
        feedback = not (state[last] and state[last - 1])
    else:
        feedback = not state[last]
    feedback = feedback and (state[0] or not any(state[1:last]))
    return (int(feedback), state[0], state[1], int(state[2] and m >= 7), int(state[3] and m >= 9))


def first_wrong_step(wave, half, m, vdd, after):
    """Divider clock from which the state no longer follows the count.

    The state is read at each divider clock edge, which is what the next
    edge's flops must see.
    """
    edges = half[half > after]
    states = [tuple(int(np.interp(edge, wave["time"], wave[bit]) > vdd / 2) for bit in STATE)
              for edge in edges]
    for index in range(len(states) - 1):
        if states[index + 1] != next_state(states[index], m):
            return edges[index]
    return None


def run_sweep(header, netlist, vdd):
    """M = 10 with the clock swept from 10 to 24 GHz, for the fmax figures."""
    run = Run("sweep", header, netlist, vdd, 10e9, 3e-12)
    sweep = (4e-9, 10e9, 24e9)
    steady_end = 2e-9
    stop = steady_end + sweep[0]
    wave = simulate("sweep", header, netlist, run.steady_clock(stop, [sweep]), [], 10,
                    stop, run.max_step, RESET_RELEASE)
    dco = rising(wave, "clk_dco", vdd)
    half = rising(wave, "half", vdd)

    div2_fail = div2_failure(dco, half, steady_end, stop)
    div2_top = local_frequency(dco, div2_fail if div2_fail else stop)
    divider_fail = first_wrong_step(wave, half, 10, vdd, 1.5e-9)
    if divider_fail is not None and divider_fail < steady_end:
        raise BenchError(f"the divider left its count at {divider_fail:g} s, before the sweep")
    if divider_fail is None or (div2_fail and divider_fail > div2_fail):
        divider_top = local_frequency(half, div2_fail if div2_fail else stop)
        print("sweep: the divider held its count until div2 failed or the sweep ended")
    else:
        divider_top = local_frequency(half, divider_fail)
    if div2_fail is None:
        print("sweep: div2 held to the end of the sweep")
    return {"div2_fmax_ghz": div2_top / 1e9, "divider_fmax_ghz": divider_top / 1e9}


# RESTART

def run_restart(label, header, netlist, vdd):
    corner = divider_restart.corner(header)
    code, ratio = divider_restart.CODES[corner][label]
    result = divider_restart.restart(header, netlist, vdd, code, ratio, divider_restart.SETTLE[corner])
    print(f"restart {label}: coarse {code}, M {ratio}, period {1e12 * result['period']:.3f} ps, "
          f"{100 * result['change']:+.4f} % from the count before, stop at {result['phase']:.3f} "
          f"of a period, {result['cpu']:.0f} CPU s")
    lags = [result["lags"][which] for which in divider_restart.RISES]
    return {f"restart_delay_ps_{label}": 1e12 * result["delay"],
            f"restart_lag_third_ps_{label}": 1e12 * result["lags"][3],
            f"restart_lag_fourth_ps_{label}": 1e12 * result["lags"][4],
            f"restart_lag_ps_{label}": 1e12 * float(np.mean(lags)),
            f"dco_period_ps_{label}": 1e12 * result["period"]}


def run_restart_low(header, netlist, vdd):
    return run_restart("low", header, netlist, vdd)


def run_restart_mid(header, netlist, vdd):
    return run_restart("mid", header, netlist, vdd)


def run_restart_high(header, netlist, vdd):
    return run_restart("high", header, netlist, vdd)


def run_spread(header, netlist, vdd):
    """Two restarts at mid code with their stops half a DCO period apart."""
    code, ratio = divider_restart.CODES[divider_restart.corner(header)]["mid"]
    delays, phases, cpu = divider_restart.spread_restarts(header, netlist, vdd, code, ratio)
    print(f"restart spread: stops at {phases[0]:.3f} and {phases[1]:.3f} of a period, delays "
          f"{1e12 * delays[0]:.2f} and {1e12 * delays[1]:.2f} ps, {cpu:.0f} CPU s")
    return {"restart_spread_ps": 1e12 * divider_restart.spread(delays)}


def restart_line(figures):
    labels = ("low", "mid", "high")
    fixed, periods = divider_restart.lag_line([figures[f"dco_period_ps_{label}"] for label in labels],
                                              [figures[f"restart_lag_ps_{label}"] for label in labels])
    return {"restart_lag_fixed_ps": fixed, "restart_lag_periods": periods}


def run_releases(header, netlist, vdd):
    """Divider resets alone on the running ring at mid code, at eight ring phases."""
    code, ratio = divider_restart.CODES[divider_restart.corner(header)]["mid"]
    period = divider_restart.release_period(header, netlist, vdd, code, ratio)
    delays, phases = divider_restart.divider_releases(header, netlist, vdd, code, ratio, period)
    print("releases: ring phases " + " ".join(f"{value:.3f}" for value in phases)
          + ", delays (ps) " + " ".join(f"{1e12 * value:.1f}" for value in delays))
    return {"release_delay_ps_min": 1e12 * min(delays), "release_delay_ps_max": 1e12 * max(delays)}


def run_ring_start(header, netlist, vdd):
    code, ratio = divider_restart.CODES[divider_restart.corner(header)]["mid"]
    return {"ring_start_with_bias_ns": 1e9 * divider_restart.ring_start(header, netlist, vdd, code, ratio)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring-start", action="store_true",
                        help="also restart the bias with the ring, which costs about 2 CPU minutes at fast")
    parser.add_argument("--releases", action="store_true",
                        help="also release the divider alone on the running ring at eight phases")
    args = parser.parse_args()
    header, netlist = spicerun.corner_files()
    spicerun.require_cells(netlist, CELLS)
    vdd = spicerun.supply_voltage(header)
    # the longest decks first, so the two threads finish together
    jobs = (run_restart_mid, run_reload, run_restart_low, run_restart_high, run_spread, run_count, run_sweep)
    if args.ring_start:
        jobs += (run_ring_start,)
    if args.releases:
        jobs += (run_releases,)
    results = spicerun.side_by_side(jobs, header, netlist, vdd)

    figures = {}
    count_errors = 0
    for result in results:
        count_errors += result.pop("count_errors", 0)
        figures.update(result)
    figures.update(restart_line(figures))
    figures["divider_count_errors"] = count_errors
    spicerun.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, divider_restart.RestartError, spicerun.SimulationError, measure.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
