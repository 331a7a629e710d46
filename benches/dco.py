#!/usr/bin/env python3
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

COARSE_BITS = 7
COARSE_CODES = 2 ** COARSE_BITS
FINE_UNITS = 48
FINE_PER_COARSE = 1.5 / FINE_UNITS     # fine unit in coarse LSBs, used only to size the windows

SETTLE_PERIODS = 2
MEASURE_PERIODS = 2
STARTUP = 4e-9
SLACK = 1.1
JOBS = 2
DECK_POINTS = 32
POINTS_PER_PERIOD = 70
CHARGE_TOLERANCE = 1e-17
CALIBRATION_STEP = 2e-12
EDGE = 10e-12
BAND_LOW, BAND_HIGH = 3.0e9, 5.0e9
TARGET = 4.0e9
SUPPLY_STEP = 0.01
TEMPERATURE_STEP = 20.0

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"


# DECK

def port_levels(coarse_code, fine_count):
    """Port bits for a frequency-increasing code: a high port connects its capacitor."""
    coarse = [1 - ((coarse_code >> bit) & 1) for bit in range(COARSE_BITS)]
    fine = [0 if unit < fine_count else 1 for unit in range(FINE_UNITS)]
    return coarse, fine


def pwl(levels, starts, vdd):
    """A piecewise-linear source text that holds each level from its start time."""
    pairs = [(0.0, levels[0] * vdd)]
    for level, previous, start in zip(levels[1:], levels[:-1], starts[1:]):
        if level != previous:
            pairs.append((start, previous * vdd))
            pairs.append((start + EDGE, level * vdd))
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs) + ")"


def build_deck(header, netlist, points, starts, stop, vdd, name, max_step, temperature=None):
    netlist_text = Path(netlist).read_text().lower()
    if ".subckt dco " not in netlist_text:
        raise spicerun.SimulationError(f"{netlist} holds no dco")
    use_inverters = (CIRCUITS / "code_inv.sp").is_file()
    lines = ["* dco tuning points",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    if temperature is not None:
        # the last .temp line of a deck is the one ngspice uses
        lines.append(f".temp {temperature:g}")

    # leaf cells that the configuration did not hand over
    for cell in ("bias", "code_inv") if use_inverters else ("bias",):
        if f".subckt {cell} " not in netlist_text:
            lines.append(f".include {CIRCUITS / (cell + '.sp')}")
    # The kit's default chgtol leaves the truncation error control idle, so steps would
    # run at the maximum straight through the ring's edges.
    lines += [
        f".options method=trap chgtol={CHARGE_TOLERANCE:g}",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        f"vlogic logic 0 {vdd}",
        f"venable enable_source 0 {vdd}",
        "renable enable_source enable 1k",
        "xbias vdd 0 enable vbn vbp bias",
    ]

    # code drive
    # Ports that hold the same level at every point of a deck share one driver. The levels are
    # static while a point is measured, and the shared drivers keep the device count down.
    coarse_ports = [f"c{bit}" for bit in range(COARSE_BITS - 1, -1, -1)]
    fine_ports = [f"f{unit}" for unit in range(FINE_UNITS - 1, -1, -1)]
    levels = [port_levels(*point) for point in points]
    sequences = {f"c{bit}": tuple(coarse[bit] for coarse, _ in levels) for bit in range(COARSE_BITS)}
    sequences.update({f"f{unit}": tuple(fine[unit] for _, fine in levels) for unit in range(FINE_UNITS)})
    groups = {}
    for port in coarse_ports + fine_ports:
        groups.setdefault(sequences[port], f"code{len(groups)}")
    nets = [groups[sequences[port]] for port in coarse_ports + fine_ports]
    lines.append("xdco vdd 0 enable vbn vbp " + " ".join(nets) + " out dco")
    for sequence, net in groups.items():
        lines += drive(net, list(sequence), starts, vdd, use_inverters)

    # stand-in loads for the div2 clock input and the clock mux input
    lines += [
        f"vload load_supply 0 {vdd}",
        "Nloadp1 div2_in out load_supply load_supply pmos_rvt nfin=4",
        "Nloadn1 div2_in out 0 0 nmos_rvt nfin=4",
        "Nloadp2 mux_in out load_supply load_supply pmos_rvt nfin=2",
        "Nloadn2 mux_in out 0 0 nmos_rvt nfin=2",
        "cout out 0 2f",
        "cdiv2 div2_in 0 1f",
        "cmux mux_in 0 1f",
    ]

    # start from a defined ring state, with the bias solved at the operating point
    lines += [
        f".ic v(xdco.ring1)={vdd} v(xdco.ring2)=0 v(xdco.ring3)={vdd}",
        ".save v(out) i(vsupply)",
        ".control",
        f"tran 1p {stop:.6g} 0 {max_step:.3g}",
        f"wrdata {name}.data v(out) i(vsupply)",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def drive(net, levels, starts, vdd, use_inverters):
    if use_inverters:
        # the logic word is the inverse of the port bit
        word = [1 - level for level in levels]
        return [f"vword_{net} word_source_{net} 0 {pwl(word, starts, vdd)}",
                f"rword_{net} word_source_{net} word_{net} 1k",
                f"xinv_{net} logic 0 word_{net} {net} code_inv"]
    return [f"vport_{net} port_source_{net} 0 {pwl(levels, starts, vdd)}",
            f"rport_{net} port_source_{net} {net} 1k"]


# TIMING

def weight(point):
    coarse_code, fine_count = point
    return (COARSE_CODES - 1 - coarse_code) + (FINE_UNITS - fine_count) * FINE_PER_COARSE


def predictor(calibration):
    """Period against switched capacitance, piecewise straight through the calibration points."""
    weights = np.array([weight(point) for point in calibration])
    periods = np.array([1.0 / frequency for frequency in calibration.values()])
    order = np.argsort(weights)
    weights, periods = weights[order], periods[order]
    if weights.size < 2:
        raise ValueError("the period model needs two calibration points")
    slope = (periods[-1] - periods[0]) / (weights[-1] - weights[0])

    def period_of(point):
        # extrapolate along the end-to-end slope outside the calibrated span
        w = weight(point)
        if w < weights[0]:
            return periods[0] + slope * (w - weights[0])
        if w > weights[-1]:
            return periods[-1] + slope * (w - weights[-1])
        return float(np.interp(w, weights, periods))
    return period_of


def settling(previous, point):
    """Periods to wait after a code change.

    Plates of capacitors that have just been disconnected pump down over several
    periods, so the wait grows with the largest coarse bit that changed above bit 2.
    """
    changed = previous[0] ^ point[0]
    return SETTLE_PERIODS + max(0, changed.bit_length() - 3)


def schedule(points, period_of, measure_periods):
    """Start of each point and the window its frequency is taken from.

    Each window holds measure_periods + 1 rising edges at any phase.
    """
    starts, windows = [], []
    time = 0.0
    for index, point in enumerate(points):
        period = period_of(point)
        if index == 0:
            settle = STARTUP + SETTLE_PERIODS * period
        else:
            settle = settling(points[index - 1], point) * period
        length = settle + (measure_periods + 1) * SLACK * period
        starts.append(time)
        windows.append((time + settle, time + length))
        time += length
    return starts, windows, time


def sweep_order():
    """Both fine ends of every band, with one driver changing from each point to the next."""
    points = []
    for index in range(COARSE_CODES):
        code = index ^ (index >> 1)
        ends = (0, FINE_UNITS) if index % 2 == 0 else (FINE_UNITS, 0)
        points += [(code, count) for count in ends]
    return points


def max_step(points, period_of):
    """Largest time step that keeps POINTS_PER_PERIOD points in the deck's shortest period."""
    shortest = min(period_of(point) for point in points)
    if not shortest > 0:
        raise ValueError(f"predicted period {shortest:g} s is not positive")
    return shortest / POINTS_PER_PERIOD


def deck_groups(points):
    """Runs of consecutive points, at least JOBS of them and about DECK_POINTS long.

    Each deck gets its own step, so a deck of low bands is not held to the
    step of the top band. A run of 32 sweep points holds 16 neighbouring bands.
    """
    count = int(np.clip(len(points) // DECK_POINTS, JOBS, 4 * JOBS))
    bounds = np.linspace(0, len(points), count + 1).round().astype(int)
    return [points[begin:end] for begin, end in zip(bounds[:-1], bounds[1:]) if end > begin]


# RUNS

def run_deck(header, netlist, folder, name, points, period_of, vdd, measure_periods=MEASURE_PERIODS,
             step=None, temperature=None):
    starts, windows, stop = schedule(points, period_of, measure_periods)
    if step is None:
        step = max_step(points, period_of)
    deck = build_deck(header, netlist, points, starts, stop, vdd, name, step, temperature)
    spicerun.run(deck, folder, name)
    wave = spicerun.read_wrdata(Path(folder) / f"{name}.data", ["out", "supply"])
    return point_results(wave, points, windows, vdd, measure_periods, name)


def point_results(wave, points, windows, vdd, measure_periods, name):
    """Frequency and supply power of each point over its window."""
    # ngspice can print two samples at one time stamp at a source breakpoint
    unique = np.concatenate(([True], np.diff(wave["time"]) > 0))
    wave = {key: values[unique] for key, values in wave.items()}
    results = []
    for point, (begin, end) in zip(points, windows):
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        time, out = wave["time"][inside], wave["out"][inside]
        if time.size < 2:
            raise measure.MeasurementError(f"{name}: no samples in the window of point {point}")
        rising = measure.edges(time, out, vdd / 2, "rise")
        if rising.size < measure_periods + 1:
            raise measure.MeasurementError(f"{name}: {rising.size} rising edges at point {point}")
        # every point is timed over the same number of periods after its settling time
        last = rising[measure_periods] + 0.5 * (rising[1] - rising[0])
        keep = time <= last
        frequency = measure.frequency(time[keep], out[keep], vdd / 2, skip=0)
        power = measure.average_power(wave["time"], vdd, wave["supply"], rising[0],
                                      rising[measure_periods])
        results.append((point, frequency, power))
    return results


def run_points(header, netlist, folder, points, period_of, vdd, tag, measure_periods=MEASURE_PERIODS):
    groups = deck_groups(list(points))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(run_deck, header, netlist, folder, f"{tag}{index}", group, period_of, vdd,
                            measure_periods)
                for index, group in enumerate(groups)]
        results = []
        for job in jobs:
            results += job.result()
    return results


def calibrate(header, netlist, folder, vdd):
    # The guesses leave three whole periods down to 5 GHz at the top, 1.8 GHz in the
    # middle and 1.1 GHz at the bottom.
    top, middle, bottom = (COARSE_CODES - 1, FINE_UNITS), (COARSE_CODES // 2, 0), (0, 0)
    guesses = {top: 0.2e-9, middle: 0.55e-9, bottom: 0.9e-9}
    # The top guess allows a top as slow as 5 GHz, so the step is sized for a 7 GHz top instead.
    results = run_deck(header, netlist, folder, "calibration", [top, middle, bottom], guesses.get, vdd,
                       step=CALIBRATION_STEP)
    return {point: frequency for point, frequency, _ in results}


def tuning_points(header, netlist, folder, points):
    """Frequencies in Hz of (coarse code, fine count) pairs, both frequency-increasing."""
    for coarse_code, fine_count in points:
        if not (0 <= coarse_code < COARSE_CODES and 0 <= fine_count <= FINE_UNITS):
            raise ValueError(f"code ({coarse_code}, {fine_count}) is out of range")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.supply_voltage(header)
    period_of = predictor(calibrate(header, netlist, folder, vdd))
    results = run_points(header, netlist, folder, list(points), period_of, vdd, "points")
    return [frequency for _, frequency, _ in results]


# FIGURES

def overlaps(low, high):
    """Overlap of each band with the next, as a share of the narrower fine range, for bands near 3-5 GHz."""
    shares = []
    for code in range(COARSE_CODES - 1):
        reach = [(low[index] <= BAND_HIGH and high[index] >= BAND_LOW) for index in (code, code + 1)]
        if not any(reach):
            continue
        narrower = min(high[code] - low[code], high[code + 1] - low[code + 1])
        if narrower <= 0:
            raise measure.MeasurementError(f"band {code} or {code + 1} has no fine range")
        shares.append(100 * (high[code] - low[code + 1]) / narrower)
    if not shares:
        raise measure.MeasurementError("no band reaches into 3.0-5.0 GHz")
    return shares


def target_band(low, high):
    inside = [code for code in range(COARSE_CODES) if low[code] <= TARGET <= high[code]]
    if not inside:
        raise measure.MeasurementError("no band holds 4 GHz")
    return min(inside, key=lambda code: abs(0.5 * (low[code] + high[code]) - TARGET))


def fine_range_in_coarse_steps(low, high):
    """Fine range of each band over the step from its fine-count-0 end to the next band's."""
    ratios = []
    for code in range(len(low) - 1):
        step = low[code + 1] - low[code]
        if step <= 0:
            raise measure.MeasurementError(f"band {code + 1} starts at or below band {code}")
        ratios.append((high[code] - low[code]) / step)
    if not ratios:
        raise measure.MeasurementError("fewer than two bands")
    return ratios


def range_margins(low, high):
    """Room beyond 3.0 GHz at the bottom and beyond 5.0 GHz at the top, in %."""
    frequencies = list(low) + list(high)
    if not frequencies:
        raise measure.MeasurementError("no band frequencies")
    return (100 * (BAND_LOW - min(frequencies)) / BAND_LOW,
            100 * (max(frequencies) - BAND_HIGH) / BAND_HIGH)


def one_sided(nominal, raised, lowered, step):
    """Relative change of frequency for a raised and a lowered condition, a unit of step each."""
    if not nominal > 0:
        raise measure.MeasurementError(f"nominal frequency {nominal:g} Hz")
    return (raised - nominal) / nominal / step, (nominal - lowered) / nominal / step


def fine_span(fine_range, nominal, relative_change, unit):
    """How far a condition moves before the frequency has crossed the fine range.

    relative_change is the fraction of frequency for one unit of the condition, and unit is
    how many of those units make one mV or one C.
    """
    shift = abs(relative_change) * nominal * unit
    if shift == 0:
        raise measure.MeasurementError("the condition did not move the frequency")
    return fine_range / shift


def plot(path, low, high):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(COARSE_CODES)
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.fill_between(codes, np.array(low) / 1e9, np.array(high) / 1e9, step="mid", alpha=0.35,
                      label="fine range")
    axes.plot(codes, np.array(low) / 1e9, lw=0.8, label="fine count 0")
    axes.plot(codes, np.array(high) / 1e9, lw=0.8, label="fine count 48")
    axes.axhspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="0.85", zorder=0)
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, COARSE_CODES - 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    header, netlist = spicerun.corner_files()
    folder = spicerun.run_folder("dco")
    vdd = spicerun.supply_voltage(header)

    # sweep of both fine ends of every band
    period_of = predictor(calibrate(header, netlist, folder, vdd))
    points = sweep_order()
    sweep = {point: frequency for point, frequency, _ in
             run_points(header, netlist, folder, points, period_of, vdd, "sweep")}
    low = [sweep[(code, 0)] for code in range(COARSE_CODES)]
    high = [sweep[(code, FINE_UNITS)] for code in range(COARSE_CODES)]

    steps = [100 * (frequencies[code + 1] - frequencies[code]) / frequencies[code]
             for frequencies in (low, high) for code in range(COARSE_CODES - 1)]
    ranges = [100 * (high[code] - low[code]) / low[code] for code in range(COARSE_CODES)]
    shares = overlaps(low, high)

    # fine gain and power in the band that holds 4 GHz, and its drift decks
    band = target_band(low, high)
    local = predictor({(band, 0): low[band], (band, FINE_UNITS): high[band]})
    target = [(band, 0), (band, FINE_UNITS // 2), (band, FINE_UNITS)]
    # The nominal drift deck repeats the target deck's middle point, so that all five drift decks
    # share one schedule and step and their integration error cancels in the differences.
    middle = [(band, FINE_UNITS // 2)]
    step = max_step(middle, local)
    temperature = spicerun.temperature(header)
    conditions = {
        "nominal": (vdd, temperature),
        "supply_up": (vdd * (1 + SUPPLY_STEP), temperature),
        "supply_down": (vdd * (1 - SUPPLY_STEP), temperature),
        "warmer": (vdd, temperature + TEMPERATURE_STEP),
        "cooler": (vdd, temperature - TEMPERATURE_STEP),
    }
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        target_job = pool.submit(run_deck, header, netlist, folder, "target", target, local, vdd,
                                 measure_periods=6)
        drift_jobs = {name: pool.submit(run_deck, header, netlist, folder, f"drift_{name}", middle, local,
                                        supply, measure_periods=6, step=step, temperature=degrees)
                      for name, (supply, degrees) in conditions.items()}
        results = target_job.result()
        drift = {name: job.result()[0][1] for name, job in drift_jobs.items()}
    fine = {point[1]: frequency for point, frequency, _ in results}
    power = {point[1]: watts for point, _, watts in results}[FINE_UNITS // 2]

    # a fraction of frequency over a fraction of supply is % per %
    supply_sides = one_sided(drift["nominal"], drift["supply_up"], drift["supply_down"], SUPPLY_STEP)
    temperature_sides = [1e6 * side for side in
                         one_sided(drift["nominal"], drift["warmer"], drift["cooler"], TEMPERATURE_STEP)]
    fine_range = fine[FINE_UNITS] - fine[0]
    ratios = fine_range_in_coarse_steps(low, high)
    margin_low, margin_high = range_margins(low, high)

    print("band  fine 0 (GHz)  fine 48 (GHz)")
    for code in range(COARSE_CODES):
        print(f"{code:4d}  {low[code] / 1e9:12.4f}  {high[code] / 1e9:13.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "f_low_ghz": min(low + high) / 1e9,
        "f_high_ghz": max(low + high) / 1e9,
        "overlap_min_pct": min(shares),
        "coarse_step_max_pct": max(steps),
        "fine_range_min_pct": min(ranges),
        "coarse_code_at_4ghz": band,
        "f_fine0_ghz_at_4ghz": fine[0] / 1e9,
        "f_fine24_ghz_at_4ghz": fine[FINE_UNITS // 2] / 1e9,
        "f_fine48_ghz_at_4ghz": fine[FINE_UNITS] / 1e9,
        "fine_unit_mhz_at_4ghz": fine_range / FINE_UNITS / 1e6,
        "fine_range_coarse_steps_min": min(ratios),
        "fine_range_coarse_steps_min_code": int(np.argmin(ratios)),
        "range_margin_low_pct": margin_low,
        "range_margin_high_pct": margin_high,
        "supply_sensitivity_up_pct": supply_sides[0],
        "supply_sensitivity_down_pct": supply_sides[1],
        "supply_sensitivity_pct": measure.worst(supply_sides),
        "temperature_ppm_per_c_up": temperature_sides[0],
        "temperature_ppm_per_c_down": temperature_sides[1],
        "temperature_ppm_per_c": measure.worst(temperature_sides),
        # 1 mV is 1e-3 / vdd of the supply
        "fine_range_mv": fine_span(fine_range, drift["nominal"], measure.worst(supply_sides), 1e-3 / vdd),
        "fine_range_c": fine_span(fine_range, drift["nominal"], measure.worst(temperature_sides) * 1e-6, 1.0),
        "power_mw_at_4ghz": power * 1e3,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if os.environ.get("DCO_PLOT"):
        plot(os.environ["DCO_PLOT"], low, high)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
