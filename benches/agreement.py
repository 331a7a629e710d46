#!/usr/bin/env python3
"""Whole transistor loop at N = 16, started in lock with a reference step, or its settling run."""
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import cosim  # noqa: E402
import loop_gains  # noqa: E402
import measure  # noqa: E402
import pll_deck  # noqa: E402
import spicerun  # noqa: E402

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
DECK = BENCHES / "agreement.sp"
BIAS_DECK = BENCHES / "agreement_bias.sp"
START_DECK = BENCHES / "agreement_start.sp"

RATIO = 16
PERIOD = 1 / 250e6
CYCLES = 12
STEP_CYCLE = 2
STEP = 20e-12                  # reference late, so the feedback reads early
SETTLE_CYCLES = 40
SETTLE_ERROR = 15e-12          # feedback late at the first loop edge
WINDOW = 16
LOCK_BAND = 3
DESIGN_LSB = 1.5e-12
TDA_GAIN = 0b0010              # nominal gain 8, untrimmed
MAX_STEP = 2e-12
# The fast corner's ring edges stalled a 2 ps cap at its first edges after the
# codes load, so that process runs at 1.5 ps.
MAX_STEP_BY_PROCESS = {"ff": 1.5e-12}
EDGE = 15e-12

# RESET BURST
# The logic holds every code at 0 until it loads them, which connects the
# whole capacitor banks. Its reset synchroniser and the register writes take
# six reference edges and the codes load on the seventh, so seven edges 60 ps
# apart bring the codes out about 0.4 ns after the start.
RESET_RELEASE = 10e-12
BURST = tuple(40e-12 + 60e-12 * index for index in range(cosim.LOAD_EDGE + 1))
BURST_HIGH = 30e-12
# The bank plates switched off at the code load relax for tens of
# nanoseconds, and the ring slows with them: 14 MHz at the slow corner from
# 1.2-2.6 ns to 10 ns, about 3 MHz at typical. So the line-up runs on to the
# second feedback edge and takes the frequency from the 16 periods between
# the first two, and the ring deck carries it on to the loop's cycles.
LINE_UP_STOP = 6.0e-9
BRIDGE_RISE = 20e-12           # the logic's output edges
RING_NODES = re.compile(r"v\((vdd|xcore\.vbn|xcore\.vbp|xcore\.xbias\.\w+|xcore\.xdco\.\w+|xcore\.[cf]\d+)\)=")

# Divider state s0..s4 at the start, three counts before the rising edge of
# the feedback clock. s4 stays 0 for M = 8.
INITIAL_STATE = (0, 0, 1, 1, 0)

SAMPLE_DELAY = 2.5e-9          # phase register loads on the falling edge, 2 ns after the reference

# The first conversion after the start read +14 LSB at -0.6 ps, where the
# next read +5 at +0.8 ps, because the TDC's residue path had never run. One
# warm-up edge, with the filter still frozen, converts once before the loop's
# first edge, and its reading is never used.
WARM_UP = 1
FINE_UNITS = 48
PHASE_BITS = [f"phase{bit}" for bit in range(8)]


class DeckError(RuntimeError):
    pass


# SETTINGS

def logic_settings(fit, count):
    """Compiled logic parameters for a preset of count fine units, and the loop gain."""
    gain = loop_gains.loop_gain(RATIO, fit["fine_step"], fit["f_nominal"], DESIGN_LSB)
    codes = loop_gains.gains(gain)
    if not 0 <= count < FINE_UNITS:
        raise ValueError(f"preset of {count:.2f} units is outside the fine bank")
    return gain, {
        "COARSE_PRESET": fit["coarse_code"],
        "FINE_PRESET": int(round(count * cosim.FINE_SCALE)),
        "ALPHA": codes["alpha_code"],
        "RHO": codes["rho_code"],
        "RATIO": RATIO // 2,
        "TDA_GAIN": TDA_GAIN,
    }


def held_count(settings):
    """Fine count from the preset load to the first loop edge: the dither has not carried yet."""
    return settings["FINE_PRESET"] // cosim.FINE_SCALE


def frequency_at(frequency, held_before, held_after, fine_step):
    """Oscillator frequency once the held fine count moves from held_before to held_after."""
    return frequency + (held_after - held_before) * fine_step


def retimed_feedback(first_feedback, code_time, frequency, held_before, held_after, fine_step):
    """First feedback edge once the count held from code_time moves from held_before to held_after."""
    after = frequency_at(frequency, held_before, held_after, fine_step)
    if after <= 0 or first_feedback <= code_time:
        raise measure.MeasurementError("no oscillator time between the code load and the first feedback edge")
    return first_feedback + (first_feedback - code_time) * (frequency / after - 1)


def preset_offset(initial_error, alpha, rho, fine_step, frequency, ratio=RATIO):
    """Fine units that start the integrator on the loop's fast mode.

    Only the fast mode is excited when the integrator already holds rho over
    alpha of the starting error as phase a cycle, in the direction that makes
    the feedback later. A late start (positive error) therefore gives a
    negative offset, a slower oscillator.
    """
    if alpha <= 0 or fine_step <= 0:
        raise ValueError("alpha and the fine step must be positive")
    drift = rho / alpha * initial_error
    return -drift * frequency ** 2 / (ratio * fine_step)


# DECK

def fill(template, values):
    text = template
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise DeckError(f"deck has no field {key}")
        text = text.replace(f"@{key}@", value)
    left = [word for word in text.split() if word.startswith("@") and word.endswith("@")]
    if left:
        raise DeckError(f"unfilled fields in deck: {', '.join(sorted(set(left)))}")
    return text


def bias_point(header, netlist, folder):
    """Bias node voltages at the corner, from the bias cell's own operating point."""
    text = fill(BIAS_DECK.read_text(), {"HEADER": str(Path(header).resolve()),
                                        "NETLIST": str(Path(netlist).resolve())})
    values = spicerun.measures(run(text, folder, "bias"))
    names = ("vbn", "vbp", "enb", "core_n", "core_p", "source", "sense", "start", "gate_en")
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError(f"bias operating point lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def code_sources(vdd, coarse_code, fine_units, load_time=None):
    """Logic level of each code input of the ring deck.

    Every input starts low, as the logic holds it in reset. With a load
    time, the bits of the coarse code and the lowest fine_units fine bits
    rise then with the logic's own edge.
    """
    if not 0 <= coarse_code < 128 or not 0 <= fine_units <= FINE_UNITS:
        raise ValueError(f"no code {coarse_code} with {fine_units} fine units")
    rising_edge = "0" if load_time is None else (f"pwl(0 0 {load_time:.6e} 0 {load_time + BRIDGE_RISE:.6e} "
                                                  f"{vdd:.4g})")
    fields = {f"COARSE{bit}": rising_edge if (coarse_code >> bit) & 1 else "0" for bit in range(7)}
    fields.update({f"FINE{unit}": rising_edge if unit < fine_units else "0" for unit in range(FINE_UNITS)})
    return fields


def ring_deck(header, netlist, vdd, bias, vbp_start, codes, stop, max_step):
    """Bias, ring and code drivers alone, from the whole loop's initial state."""
    conditions = [item for item in initial_conditions(vdd, bias, vbp_start) if RING_NODES.match(item)]
    return fill(START_DECK.read_text(), {
        "HEADER": str(Path(header).resolve()), "NETLIST": str(Path(netlist).resolve()),
        "INITIAL": ic_lines(conditions),
        "STEP": f"{max_step:.3e}", "STOP": f"{stop:.6e}", **codes})


def ring_shift(folder, vdd, warm_up, loop):
    """Ring frequency over the loop's cycles less that over the warm-up interval, each a (start, end) pair."""
    waves = spicerun.read_wrdata(Path(folder) / "ring.data", ["dco"])
    frequencies = []
    for start, end in (warm_up, loop):
        window = (waves["time"] >= start) & (waves["time"] <= end)
        frequencies.append(measure.frequency(waves["time"][window], waves["dco"][window], vdd / 2, skip=0))
    return frequencies[1] - frequencies[0]


def reference_rises(first_feedback, warm_frequency, initial_error, buffer, cycles, step, step_cycle=STEP_CYCLE):
    """Source rising edges: the warm-up edges, then the loop's, all on one 4 ns grid.

    The first loop edge meets the feedback edge that comes RATIO periods
    of the preset oscillator after the first one, less the initial error
    and the reference buffer's delay.
    """
    first_edge = first_feedback + WARM_UP * RATIO / warm_frequency - initial_error - buffer
    rises = [first_edge - (WARM_UP - cycle) * PERIOD for cycle in range(WARM_UP)]
    rises += [first_edge + cycle * PERIOD + (step if cycle >= step_cycle else 0.0) for cycle in range(cycles)]
    return first_edge, rises


def start_vbp(header, netlist, folder, vdd, bias, max_step, tolerance=2e-3):
    """Initial vbp that lands on the bias point once the ring has started.

    The devices' internal drain nodes start at 0 V whatever the initial
    conditions say, so the starving sources charge through the 384-fin
    gates in the first picoseconds and kick vbp up by 0.1 to 0.2 V, which
    its one-fin diode takes 5 ns to remove. Starting vbp low by the kick
    cancels it. The kick is found on the bias and ring alone, by secant steps.
    """
    def settled(start):
        text = ring_deck(header, netlist, vdd, bias, start, code_sources(vdd, 0, 0), 50e-12, max_step)
        values = spicerun.measures(run(text, folder, "start"))
        if "vbp_start" not in values:
            raise DeckError("ring start deck gave no vbp")
        return values["vbp_start"]

    target = bias["vbp"]
    trials = [target, target - 0.1]
    results = [settled(start) for start in trials]
    for _ in range(4):
        if abs(results[-1] - target) < tolerance:
            return trials[-1]
        slope = (results[-1] - results[-2]) / (trials[-1] - trials[-2])
        if slope <= 0:
            raise DeckError("vbp after the ring start does not follow its initial value")
        trials.append(trials[-1] - (results[-1] - target) / slope)
        results.append(settled(trials[-1]))
    if abs(results[-1] - target) >= tolerance:
        raise DeckError(f"vbp lands {(results[-1] - target) * 1e3:.1f} mV off its bias point after the ring start")
    return trials[-1]


def next_state(state):
    """Johnson count for M = 8: s0 takes not s3 while a one may enter, the rest shift."""
    s0, s1, s2, s3, _ = state
    enter = (not s3) and (s0 or (not s1 and not s2))
    return (int(enter), s0, s1, s2, 0)


def initial_conditions(vdd, bias, vbp_start=None):
    """Node voltages at time zero: supply, buffers, bias, ring, div2 and divider.

    Every other node starts at 0 V and settles within tens of picoseconds,
    long before the first loop edge. The logic holds its reset at the start,
    so every code port is low and its driver output high. vbp_start, when
    given, replaces the bias point's vbp (see start_vbp).
    """
    high, low = f"{vdd:.4g}", "0"
    nodes = {"vdd": high, "bias_en": high, "dco_en": high, "sel": high, "lor": low, "mux_rst_n": high,
             "div_rst_n": high, "rst_n": low, "freeze": high}

    # CONTROL AND CODE BUFFERS
    for name, level in (("bias_en", 1), ("dco_en", 1), ("sel", 1), ("lor", 0), ("mux_rst_n", 1), ("div_rst_n", 1),
                        ("cal", 0)):
        nodes[f"xcore.{name}_b"] = low if level else high
    nodes.update({"xcore.bias_en_core": high, "xcore.dco_en_core": high, "xcore.sel_core": high,
                  "xcore.lor_core": low, "xcore.mux_rst": high, "xcore.div_rst": high, "xcore.cal_core": low})
    for bit in range(4):
        nodes[f"xcore.ratio{bit}_b"] = high
        nodes[f"xcore.m{bit}"] = low
        nodes[f"xcore.gain{bit}_b"] = high
        nodes[f"xcore.g{bit}"] = low
    for bit in range(7):
        nodes[f"xcore.c{bit}"] = high
    for unit in range(FINE_UNITS):
        nodes[f"xcore.f{unit}"] = high

    # BIAS
    nodes["xcore.vbn"] = f"{bias['vbn']:.5g}"
    nodes["xcore.vbp"] = f"{bias['vbp'] if vbp_start is None else vbp_start:.5g}"
    for name in ("enb", "core_n", "core_p", "source", "sense", "start", "gate_en"):
        nodes[f"xcore.xbias.{name}"] = f"{bias[name]:.5g}"

    # RING
    # ring3 high makes the first stage fall at once; the clock output follows ring3
    nodes.update({"xcore.xdco.enb": low, "xcore.xdco.gate1": f"{bias['vbn']:.5g}",
                  "xcore.xdco.ring1": high, "xcore.xdco.ring2": low, "xcore.xdco.ring3": high,
                  "xcore.xdco.tap": low, "xcore.clk_dco": high})
    for stage in (1, 2, 3):
        nodes.update({f"xcore.xdco.top{stage}": high, f"xcore.xdco.upper{stage}": high,
                      f"xcore.xdco.lower{stage}": low, f"xcore.xdco.bottom{stage}": low})

    # DIV2
    # Clock high with fb high: the divided clock is low and rises on the next oscillator edge.
    nodes.update({"xcore.xdiv2.fb": high, "xcore.xdiv2.a": low, "xcore.xdiv2.b": low,
                  "xcore.clk_half": low})

    # DIVIDER
    # Counter clock low, so the masters follow d and the slaves hold the state.
    state = INITIAL_STATE
    following = next_state(state)
    nodes.update({"xcore.xdivider.rst": low, "xcore.xdivider.ckb": high, "xcore.xdivider.ck": low})
    for bit in range(5):
        nodes[f"s{bit}"] = high if state[bit] else low
        nodes[f"xcore.xdivider.s{bit}b"] = low if state[bit] else high
        nodes[f"xcore.xdivider.f{bit}_x"] = low if following[bit] else high
        nodes[f"xcore.xdivider.f{bit}_y"] = high if following[bit] else low
    nodes.update({"clk_div": high if state[0] else low, "xcore.xdivider.outb": low if state[0] else high,
                  "xcore.xdivider.fo_x": low if following[0] else high,
                  "xcore.xdivider.fo_y": high if following[0] else low})
    # ratio latches hold M = 8 (m3 high, m1 and m0 low) and are closed outside state 10000
    nodes.update({"xcore.xdivider.ml3": high, "xcore.xdivider.ml3b": low,
                  "xcore.xdivider.ml1": low, "xcore.xdivider.ml1b": high,
                  "xcore.xdivider.ml0": low, "xcore.xdivider.ml0b": high,
                  "xcore.xdivider.start": low, "xcore.xdivider.tcb": high, "xcore.xdivider.tc": low,
                  "xcore.xdivider.sel8": high, "xcore.xdivider.en4b": high, "xcore.xdivider.en3": high,
                  "xcore.xdivider.en4": low})
    for code in (6, 7, 9, 10):
        nodes[f"xcore.xdivider.sel{code}"] = low

    return [f"v({node})={value}" for node, value in nodes.items()]


def ic_lines(items):
    """.ic cards of six node settings each."""
    return "\n".join(".ic " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6))


def reference_source(vdd, pulses):
    """Reference pulses through the bench's 50 ohm, as (rise, width) pairs at mid-swing."""
    points = [(0.0, 0.0)]
    for rise, width in pulses:
        fall = rise + width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DeckError("reference edges overlap")
    return "Vref ref_src 0 pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def reference_pulses(loop_rises=()):
    """The reset burst, then one pulse of half a period for each loop edge."""
    return [(rise, BURST_HIGH) for rise in BURST] + [(rise, PERIOD / 2) for rise in loop_rises]


def build(header, netlist, logic, vdd, bias, vbp_start, pulses, freeze_release, stop, max_step):
    reset = (f"Vrst_n rst_n_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {vdd:.4g})")
    freeze = (f"Vfreeze freeze_src 0 pwl(0 {vdd:.4g} {freeze_release:.6e} {vdd:.4g} "
              f"{freeze_release + 20e-12:.6e} 0)")
    probes = cosim.CODES + PHASE_BITS
    # clk_div and the divider state stay off the logic, as in the settling deck:
    # preset mode reads neither, and a pin load on the stop net moves the
    # feedback edge by about a picosecond.
    inputs = {"clk_ref": "clk_ref", "rst_n": "rst_n", "freeze": "freeze",
              **{f"qc{bit}": f"qc{bit}" for bit in range(12)}, **{f"qf{bit}": f"qf{bit}" for bit in range(11)}}
    return fill(DECK.read_text(), {
        "HEADER": str(Path(header).resolve()),
        "NETLIST": str(Path(netlist).resolve()),
        "TDC": str(ROOT / "circuits" / "tdc.sp"),
        "CORE": str(ROOT / "circuits" / "pll_core.sp"),
        "RESET": reset,
        "FREEZE": freeze,
        "REFERENCE": reference_source(vdd, pulses),
        "LOGIC": cosim.logic_deck(logic, inputs=inputs, probes=probes).rstrip("\n"),
        "INITIAL": ic_lines(initial_conditions(vdd, bias, vbp_start)),
        "STEP": f"{max_step:.3e}",
        "STOP": f"{stop:.6e}",
        "VDD": f"{vdd:.6g}",
    })


def run(text, folder, name):
    """Run a deck; an initial condition on a node that does not exist is a broken deck."""
    log = spicerun.run(text, folder, name)
    if "IC on non-existent node" in log:
        raise DeckError(f"{name}: initial condition on a missing node, see {Path(folder) / (name + '.log')}")
    return log


# MEASUREMENTS

def rising(folder, file, names, column, vdd):
    waves = spicerun.read_wrdata(Path(folder) / file, names)
    return measure.edges(waves["time"], waves[column], vdd / 2, "rise")


def line_up(folder, vdd, ratio=RATIO):
    """First feedback edge, reference buffer delay, code load time and oscillator frequency.

    The frequency is the ratio over the time from the first feedback edge
    after the reset burst to the next, whose oscillator edges must number
    exactly the ratio.
    """
    columns = ["ref_in", "ref", "feedback"]
    source = rising(folder, "edges.data", columns, "ref_in", vdd)
    buffered = rising(folder, "edges.data", columns, "ref", vdd)
    feedback = rising(folder, "edges.data", columns, "feedback", vdd)
    if source.size != len(BURST) or buffered.size != len(BURST):
        raise measure.MeasurementError(f"{source.size} reference edges in the line-up run, expected {len(BURST)}")
    feedback = feedback[feedback > BURST[-1] + BURST_HIGH]
    if feedback.size < 2:
        raise measure.MeasurementError(f"{feedback.size} feedback edges before {LINE_UP_STOP * 1e9:g} ns "
                                       "in the line-up run, expected two")
    first, second = feedback[:2]
    words = spicerun.read_wrdata(Path(folder) / "words.data", ["count", "word"])
    loaded = np.nonzero(words["count"] > 0.5)[0]
    if loaded.size == 0:
        raise measure.MeasurementError("the logic loaded no fine count in the line-up run")
    held = np.rint(words["count"][(words["time"] >= first) & (words["time"] <= second)])
    if held.size == 0 or held.min() != held.max() or held[0] < 1:
        raise measure.MeasurementError("the fine count was not held between the line-up's feedback edges")
    dco = rising(folder, "clock.data", ["dco", "out"], "dco", vdd)
    counted = measure.counts_between(dco, [first, second])[0]
    if counted != ratio:
        raise measure.MeasurementError(f"{counted} oscillator edges between the line-up's feedback edges, "
                                       f"expected {ratio}")
    return {"feedback": first, "buffer": buffered[-1] - source[-1], "code_time": words["time"][loaded[0]],
            "frequency": ratio / (second - first)}


def count_errors(counts, intervals, ratio=RATIO):
    """Intervals whose clock count is not the ratio, plus any interval missing from the record."""
    counts = list(counts)
    return sum(1 for value in counts if value != ratio) + max(0, intervals - len(counts))


def step_response(errors, decoded, fine_counts, step_cycle, step):
    """Sign and shrink checks of the loop's answer to a reference step.

    A reference step later by step moves the feedback edge early by as much,
    so the decoded phase of that cycle takes the sign opposite to the step
    and the fine count must fall below every count before the step, within
    three cycles. The error must end smaller than it was at the step.
    """
    errors = np.asarray(errors, dtype=float)
    decoded = np.asarray(decoded, dtype=float)
    fine_counts = np.asarray(fine_counts, dtype=float)
    if not 1 <= step_cycle < errors.size - 2 or decoded.size != errors.size or fine_counts.size != errors.size:
        raise measure.MeasurementError("step response needs the same cycles in every record, two after the step")
    if step == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("no step or a broken phase record")
    direction = -np.sign(step)
    jumped = np.sign(errors[step_cycle] - errors[step_cycle - 1]) == direction
    read = np.sign(decoded[step_cycle]) == direction
    before = fine_counts[:step_cycle + 1]
    after = fine_counts[step_cycle + 1:step_cycle + 4]
    if direction < 0:
        corrected = np.min(after) < np.min(before)
    else:
        corrected = np.max(after) > np.max(before)
    shrunk = abs(errors[-1]) < abs(errors[step_cycle])
    return bool(jumped and read and corrected), bool(shrunk)


def record(folder, vdd, first_edge, cycles):
    """Phase at the TDC inputs, decoded phase and fine count for each loop cycle."""
    columns = ["ref_in", "ref", "feedback"]
    reference = rising(folder, "edges.data", columns, "ref", vdd)
    feedback = rising(folder, "edges.data", columns, "feedback", vdd)
    reference = reference[reference > first_edge - PERIOD / 4][:cycles]
    if reference.size < cycles:
        raise measure.MeasurementError(f"{reference.size} loop reference edges, expected {cycles}")
    errors = measure.phase_errors(reference, feedback, PERIOD / 4)
    words = spicerun.read_wrdata(Path(folder) / "words.data", ["count", "word"])
    sample = reference + SAMPLE_DELAY
    if sample[-1] > words["time"][-1]:
        raise measure.MeasurementError("the run ends before the last cycle's decoded phase")
    fine_counts = np.rint(np.interp(sample, words["time"], words["count"]))
    raw = np.rint(np.interp(sample, words["time"], words["word"])).astype(int)
    if np.any((raw < 0) | (raw > 255)):
        raise measure.MeasurementError("decoded phase bits are not rail to rail")
    decoded = np.where(raw > 127, raw - 256, raw)
    return reference, errors, decoded, fine_counts


def codes_off_trend(errors, decoded, window):
    """Largest distance, in LSB, of a decoded code in the last window cycles from
    the least-squares line of code against phase over those cycles, and its cycle.

    The phase moves in a sawtooth in lock, so neighbours in time are no trend;
    neighbours in phase are. A code that the converter misreads near a
    boundary sits off that line by a coarse step's worth.
    """
    phase = np.asarray(errors, dtype=float)[-window:]
    codes = np.asarray(decoded, dtype=float)[-window:]
    if codes.size < window or np.ptp(phase) <= 0:
        raise measure.MeasurementError(f"no trend of code against phase over the last {window} cycles")
    slope, offset = np.polyfit(phase, codes, 1)
    distance = np.abs(codes - (offset + slope * phase))
    worst = int(np.argmax(distance))
    return float(distance[worst]), len(decoded) - window + worst, 1.0 / slope if slope else math.inf


def write_table(folder, reference, errors, decoded, fine_counts):
    print("cycle  phase (ps)  decoded (LSB)  fine count")
    with open(Path(folder) / "cycles.csv", "w") as out:
        out.write("cycle,time_ns,phase_ps,decoded_lsb,fine_count\n")
        for cycle, (time, error, lsb, units) in enumerate(zip(reference, errors, decoded, fine_counts)):
            out.write(f"{cycle},{time * 1e9:.4f},{error * 1e12:.4f},{lsb},{int(units)}\n")
            print(f"{cycle:5d}  {error * 1e12:10.3f}  {lsb:13d}  {int(units):10d}")


# RUN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, help=f"loop cycles ({CYCLES}, or {SETTLE_CYCLES} with --settle)")
    parser.add_argument("--settle", action="store_true", help="settling run from a phase error, no step")
    parser.add_argument("--initial-error", type=float, help="s, feedback late at the first loop edge")
    parser.add_argument("--max-step", type=float, help="s, transient step cap (2 ps, 1.5 ps at the fast process)")
    args = parser.parse_args()
    cycles = args.cycles or (SETTLE_CYCLES if args.settle else CYCLES)
    initial_error = args.initial_error if args.initial_error is not None else (SETTLE_ERROR if args.settle else 0.0)
    if cycles < (WINDOW if args.settle else STEP_CYCLE + 3):
        raise ValueError(f"{cycles} cycles are too few for this run")

    header, netlist = spicerun.corner_files()
    vdd = spicerun.supply_voltage(header)
    if args.max_step is None:
        args.max_step = MAX_STEP_BY_PROCESS.get(os.environ.get("SIGNOFF_PROCESS", "").lower(), MAX_STEP)
    fit = pll_deck.fit_oscillator(header, netlist, spicerun.run_folder("fit"))
    gain, settings = logic_settings(fit, fit["count_at_target"])
    print(f"fit: coarse code {fit['coarse_code']}, fine counts {fit['counts']} give "
          + ", ".join(f"{value / 1e9:.5f}" for value in fit["frequencies"]) + " GHz, "
          f"{fit['count_at_target']:.3f} units for 4 GHz, {fit['fine_step'] / 1e6:.3f} MHz a unit")
    print(f"logic: alpha code {settings['ALPHA']}, rho code {settings['RHO']}, "
          f"loop gain {gain:.4f} LSB a unit a cycle from the design LSB")

    folder = spicerun.run_folder("agreement")
    bias = bias_point(header, netlist, folder)
    vbp_start = start_vbp(header, netlist, folder, vdd, bias, args.max_step)
    print(f"bias: vbn {bias['vbn']:.4f} V, vbp {bias['vbp']:.4f} V, vbp starts at {vbp_start:.4f} V "
          "against the ring start's kick")

    # LINE-UP
    # The same deck up to the second feedback edge and a little beyond, with
    # the reset burst alone: nothing before the first edge depends on the
    # loop's reference edges. It also gives the oscillator frequency in this
    # deck, whose loads differ from the fit's.
    line_folder = spicerun.run_folder("line_up")
    logic = cosim.compile_logic(line_folder / "logic", **settings)
    text = build(header, netlist, logic, vdd, bias, vbp_start, reference_pulses(), LINE_UP_STOP + 1e-9, LINE_UP_STOP,
                 args.max_step)
    run(text, line_folder, "line_up")
    line = line_up(line_folder, vdd)
    before = held_count(settings)

    # RING RELAXATION
    # The bias, ring and code drivers alone, with the line-up's codes loaded at
    # its load time, run on to the last loop edge. Their frequency change from
    # the warm-up interval to the loop's cycles moves the line-up's frequency.
    warm_interval = (line["feedback"], line["feedback"] + WARM_UP * RATIO / line["frequency"])
    loop_interval = (warm_interval[1], warm_interval[1] + (cycles - 1) * PERIOD)
    codes = code_sources(vdd, settings["COARSE_PRESET"], before, line["code_time"])
    run(ring_deck(header, netlist, vdd, bias, vbp_start, codes, loop_interval[1] + 0.1e-9, args.max_step),
        line_folder, "ring")
    shift = ring_shift(line_folder, vdd, warm_interval, loop_interval)
    loop_frequency = line["frequency"] + shift
    count = before + (fit["f_nominal"] - loop_frequency) / fit["fine_step"]
    offset = 0.0
    if args.settle:
        offset = preset_offset(initial_error, settings["ALPHA"] / loop_gains.ALPHA_SCALE,
                               settings["RHO"] / loop_gains.RHO_SCALE, fit["fine_step"], fit["f_nominal"])
    gain, settings = logic_settings(fit, count + offset)
    first_feedback = retimed_feedback(line["feedback"], line["code_time"], line["frequency"], before,
                                      held_count(settings), fit["fine_step"])
    warm_frequency = frequency_at(line["frequency"], before, held_count(settings), fit["fine_step"])
    step = 0.0 if args.settle else STEP
    first_edge, rises = reference_rises(first_feedback, warm_frequency, initial_error, line["buffer"], cycles, step)
    print(f"line-up: {line['frequency'] / 1e9:.6f} GHz at {before} units between the first two feedback edges, "
          f"first at {line['feedback'] * 1e9:.5f} ns, reference buffer {line['buffer'] * 1e12:.2f} ps")
    print(f"ring deck: {shift / 1e6:+.3f} MHz from that interval to the loop's cycles, so "
          f"{loop_frequency / 1e9:.6f} GHz at {before} units over the loop")
    print(f"loop start: preset {settings['FINE_PRESET'] / cosim.FINE_SCALE:.4f} units (4 GHz at {count:.3f}, offset "
          f"{offset:+.3f}), first feedback edge expected at {first_feedback * 1e9:.5f} ns, warm-up edge at "
          f"the source {rises[0] * 1e9:.5f} ns, first loop edge {first_edge * 1e9:.5f} ns")

    # LOOP
    # freeze reaches the filter as a register write, which acts an edge
    # later, so it is released after the warm-up edge and the filter still
    # runs first on the edge after cycle 0.
    logic = cosim.compile_logic(folder / "logic", **settings)
    stop = rises[-1] + SAMPLE_DELAY + 0.1e-9
    text = build(header, netlist, logic, vdd, bias, vbp_start, reference_pulses(rises), first_edge - PERIOD + 1e-9,
                 stop, args.max_step)
    run(text, folder, "loop")

    reference, errors, decoded, fine_counts = record(folder, vdd, first_edge + line["buffer"], cycles)
    write_table(folder, reference, errors, decoded, fine_counts)
    feedback = reference + errors
    columns = ["dco", "out"]
    oscillator = measure.counts_between(rising(folder, "clock.data", columns, "dco", vdd), feedback)
    output = measure.counts_between(rising(folder, "clock.data", columns, "out", vdd), feedback)
    print("oscillator edges between feedback edges: " + " ".join(str(value) for value in oscillator))
    print("output clock edges between feedback edges: " + " ".join(str(value) for value in output))
    errors_counted = count_errors(oscillator, cycles - 1) + count_errors(output, cycles - 1)

    supply = spicerun.read_wrdata(Path(folder) / "power.data", ["current"])
    power = measure.average_power(supply["time"], vdd, supply["current"], reference[0], reference[-1])

    print(f"initial_error_ps = {errors[0] * 1e12:.4f}")
    print(f"count_errors = {errors_counted}")
    if args.settle:
        locked, static = measure.settling(errors, decoded, WINDOW, LOCK_BAND)
        print(f"locked = {int(locked and errors_counted == 0)}")
        print(f"static_phase_error_ps = {abs(static) * 1e12:.4f}")
        off, cycle, lsb = codes_off_trend(errors, decoded, WINDOW)
        print(f"largest distance of a code from the line of code against phase over the last {WINDOW} cycles: "
              f"{off:.2f} LSB at cycle {cycle}, the line's slope {lsb * 1e12:.3f} ps a code")
    else:
        sign_ok, shrink_ok = step_response(errors, decoded, fine_counts, STEP_CYCLE, STEP)
        print(f"step read as {decoded[STEP_CYCLE]} LSB, phase {errors[STEP_CYCLE] * 1e12:.2f} ps at the step "
              f"and {errors[-1] * 1e12:.2f} ps at the end, right sign {int(sign_ok)}, shrinks {int(shrink_ok)}")
        print(f"correction_ok = {int(errors_counted == 0 and sign_ok and shrink_ok)}")
    print(f"supply power from loop cycle 0 to {cycles - 1}: reference buffer, bias, DCO, div2, divider, TDC, "
          "mux, driver into 20 fF and the code drivers; the co-simulated logic draws none")
    print(f"power_mw = {power * 1e3:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, cosim.CosimError, DeckError,
            OSError, ValueError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
