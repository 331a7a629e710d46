#!/usr/bin/env python3
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TESTBENCH = Path(__file__).resolve().parent / "tda.sp"

CODES = (6, 7, 8, 9, 10)
STEPS = tuple(step * 1e-12 for step in (0, 2.5, 5, 7.5, 10, 12.5, 15, 17.5, 20))
WARMUP_STEP = 10e-12
FIT_RANGE = (2e-12, 14e-12)
LINEAR_RANGE = 17e-12        # 1.25 coarse stages at slow
NOMINAL_CODE = 8

START = 0.2e-9
PERIOD = 0.75e-9
HOLD = 0.6e-9                # inputs stay high past the lag chain's latency at slow
EDGE = 10e-12

# Edges take the steps that truncation-error control gives them, and the idle
# time runs at this cap.
MAX_STEP = 20e-12

# One conversion pair with the system's spacing, to show that the short bench
# period and the real idle time give the same result.
SPACED_PERIOD = 4e-9
SPACED_HOLD = 1.5e-9
SPACED_STEP = 10e-12

GROUPS = ((6, 8), (9, 10, 7))
JOBS = 2


# SCHEDULE

def schedule(codes, spaced):
    """Conversions as (code, step, start, hold, counted) in time order.

    Only the first conversion after power-up is dropped. A code change falls in
    the idle time, so the first point of each sweep shows any settling it needs.
    """
    conversions = [(codes[0], WARMUP_STEP, START, HOLD, False)]
    time = START + PERIOD
    for code in codes:
        for step in STEPS:
            conversions.append((code, step, time, HOLD, True))
            time += PERIOD
    if spaced:
        # the last sweep is the nominal code; its twin comes after the system's idle time
        start = time - PERIOD + SPACED_PERIOD
        conversions.append((codes[-1], SPACED_STEP, start, SPACED_HOLD, True))
        time = start + HOLD + 0.1e-9
    return conversions, time


# DECK

def pwl(pairs):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in pairs) + ")"


def input_pulses(conversions, lag, vdd):
    pairs = [(0.0, 0.0)]
    for _, step, start, hold, _ in conversions:
        rise = start + (step if lag else 0.0)
        fall = start + hold
        pairs += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(pairs)


def code_words(conversions, vdd):
    """Logic word for each port bit; the code inverter makes the port its inverse."""
    words = []
    for bit in range(4):
        pairs = []
        level = None
        for code, _, start, _, _ in conversions:
            port = (code - 6) >> bit & 1
            word = (1 - port) * vdd
            if level is None:
                pairs.append((0.0, word))
            elif word != level:
                change = start - 0.1e-9
                pairs += [(change, level), (change + EDGE, word)]
            level = word
        words.append(pwl(pairs))
    return words


def build_deck(header, netlist, conversions, stop, vdd, name, max_step=MAX_STEP):
    netlist_text = Path(netlist).read_text().lower()
    if ".subckt tda " not in netlist_text:
        raise spicerun.SimulationError(f"{netlist} holds no tda")
    if not TESTBENCH.is_file():
        raise spicerun.SimulationError(f"{TESTBENCH} is missing")
    lines = [f"* tda transfer, {name}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    if ".subckt code_inv " not in netlist_text:
        lines.append(f".include {CIRCUITS / 'code_inv.sp'}")
    lines.append(f".include {TESTBENCH}")

    for bit, word in enumerate(code_words(conversions, vdd)):
        lines.append(f"vword{bit} word_source{bit} 0 {word}")
    for side, lag in (("lead", False), ("lag", True)):
        lines.append(f"v{side} source_{side} 0 {input_pulses(conversions, lag, vdd)}")

    lines += [f".tran 1p {stop:.6e} 0 {max_step:.3e}",
              ".control",
              "run",
              f"wrdata {name}.data v(in_lead) v(in_lag) v(out_lead) v(out_lag)",
              "echo deck done",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def one_edge(edges, begin, end, what):
    inside = edges[(edges >= begin) & (edges < end)]
    if inside.size != 1:
        raise measure.MeasurementError(f"{inside.size} rising edges of {what} in {begin:.4g} to {end:.4g} s")
    return inside[0]


def run_group(header, netlist, folder, codes, spaced, vdd, name, max_step=MAX_STEP):
    conversions, stop = schedule(codes, spaced)
    deck = build_deck(header, netlist, conversions, stop, vdd, name, max_step)
    spicerun.run(deck, folder, name)
    wave = spicerun.read_wrdata(Path(folder) / f"{name}.data", ["in_lead", "in_lag", "out_lead", "out_lag"])
    rising = {net: measure.edges(wave["time"], wave[net], vdd / 2, "rise")
              for net in ("in_lead", "in_lag", "out_lead", "out_lag")}
    results = []
    for index, (code, step, start, hold, counted) in enumerate(conversions):
        end = conversions[index + 1][2] if index + 1 < len(conversions) else stop
        begin = start - 0.05e-9
        times = {net: one_edge(edges, begin, end - 0.05e-9, f"{net} at {start:.4g} s")
                 for net, edges in rising.items()}
        if counted:
            results.append({"code": code,
                            "spaced": hold == SPACED_HOLD,
                            "input": times["in_lag"] - times["in_lead"],
                            "output": times["out_lag"] - times["out_lead"],
                            "latency": times["out_lag"] - times["in_lag"]})
    return results


# FIGURES

def transfer(points):
    """Gain, offset and worst deviation from the fitted line over the linear range."""
    inputs = np.array([point["input"] for point in points])
    outputs = np.array([point["output"] for point in points])
    fit = (inputs >= FIT_RANGE[0]) & (inputs <= FIT_RANGE[1])
    if fit.sum() < 3:
        raise measure.MeasurementError(f"only {fit.sum()} points inside the fit range")
    gain, offset = np.polyfit(inputs[fit], outputs[fit], 1)
    if not gain > 0:
        raise measure.MeasurementError(f"gain {gain:g} is not positive")
    linear = inputs <= LINEAR_RANGE
    deviation = measure.worst(outputs[linear] - (gain * inputs[linear] + offset))
    full_scale = gain * LINEAR_RANGE
    return gain, offset, 100 * deviation / full_scale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help="largest time step in seconds; a much smaller one gives the reference run")
    arguments = parser.parse_args()

    header, netlist = spicerun.corner_files()
    vdd = spicerun.supply_voltage(header)
    folder = spicerun.run_folder("tda")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(run_group, header, netlist, folder, codes, codes[-1] == NOMINAL_CODE, vdd,
                            f"codes{index}", arguments.max_step)
                for index, codes in enumerate(GROUPS)]
        points = [point for job in jobs for point in job.result()]

    swept = [point for point in points if not point["spaced"]]
    for code in CODES:
        own = [point for point in swept if point["code"] == code]
        for point in own:
            print(f"code {code}: in {point['input'] * 1e12:7.3f} ps, out {point['output'] * 1e12:8.3f} ps")
        gain, offset, nonlinearity = transfer(own)
        print(f"gain_code_{code} = {gain:.4f}")
        print(f"offset_code_{code}_ps = {offset * 1e12:.3f}")
        print(f"nonlinearity_code_{code}_pct = {nonlinearity:.3f}")

    nominal = [point for point in swept if point["code"] == NOMINAL_CODE]
    spaced = [point for point in points if point["spaced"]]
    nominal_gain = transfer(nominal)[0]
    shifts = []
    for point in spaced:
        twin = min(nominal, key=lambda other: abs(other["input"] - point["input"]))
        if abs(twin["input"] - point["input"]) > 0.5e-12:
            raise measure.MeasurementError("no swept point matches the spaced conversion")
        shifts.append(point["output"] - twin["output"] - nominal_gain * (point["input"] - twin["input"]))
    print(f"spaced_shift_ps = {measure.worst(shifts) * 1e12:.3f}")
    print(f"latency_lag_ps = {max(point['latency'] for point in nominal) * 1e12:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"tda bench failed: {error}", file=sys.stderr)
        sys.exit(1)
