#!/usr/bin/env python3
import argparse
import math
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from measure import edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DRIVERS = Path(__file__).resolve().parent / "tdc_drivers.sp"

SEEDS = tuple(range(1, 21))
DRIVEN = {"0", "vdd", "start_src", "stop_src", "cal_logic", "g3_logic", "g2_logic", "g1_logic", "g0_logic"}
DECK_SLOTS = threading.Semaphore(1)  # decks at once, set by --jobs
CI_SEEDS = 1  # one seed costs about 16 conversions, so CI cannot afford a second
SIGMA_ONE_FIN = 0.015  # V, delvtrand of a one-fin device

PERIOD = 4e-9  # the reference period, start and stop high for half of it
HIGH = PERIOD / 2
FIRST = 1e-9
EDGE = 12e-12
VALID_AFTER = 1.2e-9  # result read this long after the later edge
RAMP = 100e-12
RAMP_STEP = 2e-12

# Against a run capped at 1 ps these gave the same codes, the stage within 0.2 fs
# and the residues within 8 fs. A 50 ps cap left one residue 34 fs off, and trtol
# 7 or 3 stalls at the end of a slow ramp in the amplifier.
MAX_STEP = 20e-12
EARLIEST = 10e-12  # the earliest stop edge after a saved state
SETTLE_FIRST = 0.4e-9  # warm conversion of a settle deck, after the supply ramp
SETTLE_AHEAD = 80e-12  # the state is taken this long before the next start, ahead of any earlier stop
WORD_AT = 5e-12  # a new logic word arrives this long after a word deck's start
WORD_SETTLE = 1.6e-9  # and settles until the end of the deck, as 0.4 period before a start
SAVED_SPAN = 50e-12  # the settle deck keeps its last points over this span, to show it has settled
SETTLED = 5e-3  # V, largest change of a saved node over SAVED_SPAN
CHGTOL = 1e-17
TRTOL = 1

FINE_PER_STAGE = 8
ZERO_OFFSET = 52  # phase = 8 n + m - 52
NOMINAL_GAIN = 8
GAIN_WORDS = {6: "0000", 7: "0001", 8: "0010", 9: "0011", 10: "0100"}  # g3..g0, binary legs
TRIM_PAIRS = ((3, 4), (5, 6), (7, 8), (9, 10))  # odd n gives one stage, even n zero
ZERO_POINTS = (-3e-12, 0.0, 3e-12)
JUMP_OFFSET = 0.05e-12  # largest gap between the two conversions either side of a boundary for its code jump
JUMP_ROUNDS = 8  # single conversions a boundary's jump search may take
DNL_OFFSET = 0.5  # LSB either side of a boundary for its code edges
MID_BOUNDARY = 3  # above the stage that holds zero, so about +2.5 stages
RESOLUTION = 1 / 8  # LSB, width of a code edge's final bracket
SIDE_WINDOW = 4  # LSB either side of a coarse boundary searched for its neighbour edges
SEARCH_ROUNDS = 7  # a grid round, three halvings to RESOLUTION and three to spare
BOUNDARY_ROUNDS = 3  # pairs of conversions a boundary may take to be straddled
IMBALANCE_LEVELS = (0.3, 0.2)  # of the supply, where the latch imbalance places a threshold; the last counts
STAGE_SPAN = (1, 13)  # stages t1 to t13, whose taps feed the coarse flops and t13
RESIDUE_PORTS = ("tdc_coarse", "res_lead", "res_lag")
AMPLIFIED_PORTS = ("tda", "out_lead", "out_lag")


_output = threading.Lock()


def say(*parts):
    """One whole line on stdout, since converters print from their own threads."""
    with _output:
        sys.stdout.write(" ".join(str(part) for part in parts) + "\n")
        sys.stdout.flush()


class BenchError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [word.lower() for word in words[2:]], "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["body"].append(words)
    return cells


def flatten(cells, cell, nets, prefix, elements):
    """Devices and capacitors of cell with every net and name made global."""
    if cell not in cells:
        raise BenchError(f"subcircuit {cell} is not in the netlist")
    mapping = dict(zip(cells[cell]["ports"], nets))

    def net(name):
        name = name.lower()
        return mapping.get(name, "0" if name == "0" else f"{prefix}{name}")

    for words in cells[cell]["body"]:
        kind = words[0][0].lower()
        name = f"{prefix}{words[0].lower()}"
        if kind == "x":
            pins = [word for word in words[1:] if "=" not in word]
            flatten(cells, pins[-1].lower(), [net(pin) for pin in pins[:-1]], f"{name}.", elements)
        elif kind == "n":
            elements.append(("n", name, [net(pin) for pin in words[1:5]], words[5], words[6:]))
        elif kind == "c":
            elements.append(("c", name, [net(pin) for pin in words[1:3]], words[3:], []))
        else:
            raise BenchError(f"element {words[0]} in {cell} is not handled by the mismatch netlist")
    return elements


def fins(parameters):
    for word in parameters:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            return int(value)
    raise BenchError(f"device without nfin: {parameters}")


def mismatch_tdc(cells, seed):
    """tdc flattened into one subcircuit, each device with its own delvtrand.

    ngspice draws agauss from the header's one seed, so the offsets are drawn
    here, in netlist order, from a generator seeded by the bench seed. Seed
    None gives the design without mismatch.
    """
    ports = cells["tdc"]["ports"]
    elements = flatten(cells, "tdc", ports, "", [])
    rng = np.random.default_rng(seed) if seed is not None else None
    lines = [f".subckt tdc_mismatch {' '.join(ports)}"]
    devices = 0
    for kind, name, pins, model, parameters in elements:
        flat = name.replace(".", "_")
        if kind == "n":
            words = ["n" + flat, *pins, model, *parameters]
            if rng is not None:
                shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins(parameters)))
                words.append(f"delvtrand={shift:.6e}")
            lines.append(" ".join(words))
            devices += 1
        else:
            lines.append(" ".join(["c" + flat, *pins, *model]))
    lines.append(".ends")
    return "\n".join(lines) + "\n", devices


def output_ports(ports, prefix):
    """Output ports such as qc0, qc1, ... in bit order, so the bit count follows the netlist."""
    found = {}
    for port in ports:
        match = re.fullmatch(rf"{prefix}(\d+)", port)
        if match:
            found[int(match.group(1))] = port
    if not found or sorted(found) != list(range(len(found))):
        raise BenchError(f"tdc ports {prefix}0 upwards are missing or have gaps")
    return [found[index] for index in range(len(found))]


def flop_nets(cells, cell, nets, prefix, found):
    """(clock, tap) nets of every flop under cell, by its output net.

    A flop is any instance of a cell with ports clk, d and q.
    """
    mapping = dict(zip(cells[cell]["ports"], nets))

    def net(name):
        name = name.lower()
        return mapping.get(name, f"{prefix}{name}")

    for words in cells[cell]["body"]:
        if words[0][0].lower() != "x":
            continue
        pins = [word for word in words[1:] if "=" not in word]
        child = pins[-1].lower()
        if child not in cells:
            raise BenchError(f"subcircuit {child} is not in the netlist")
        child_nets = dict(zip(cells[child]["ports"], [net(pin) for pin in pins[:-1]]))
        if {"clk", "d", "q"} <= set(child_nets):
            found[child_nets["q"]] = (child_nets["clk"], child_nets["d"])
        else:
            flop_nets(cells, child, [net(pin) for pin in pins[:-1]], f"{prefix}{words[0].lower()}.", found)
    return found


def instance_words(cells, parent, child):
    """Words of parent's one instance of child: its name, its pins and the cell."""
    for words in cells[parent]["body"]:
        pins = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and pins[-1].lower() == child:
            return [words[0], *pins]
    raise BenchError(f"{parent} holds no instance of {child}")


def instance_nets(cells, parent, child, names):
    """Nets of parent that connect the named ports of its one instance of child."""
    pins = instance_words(cells, parent, child)[1:-1]
    connected = dict(zip(cells[child]["ports"], [pin.lower() for pin in pins]))
    return tuple(connected[name] for name in names)


def deck_node(net, ports):
    """Name in the deck of a tdc net: a port keeps its own, an inner net sits under xtdc."""
    return net if net in ports else f"xtdc.{net}"


def line_nodes(cells, bits):
    """Clock node and tap node of the flop behind each output bit, in bit order."""
    ports = cells["tdc"]["ports"]
    found = flop_nets(cells, "tdc", ports, "", {})
    missing = [bit for bit in bits if bit not in found]
    if missing:
        raise BenchError(f"no flop drives {', '.join(missing)}")
    clocks = {found[bit][0] for bit in bits}
    if len(clocks) != 1:
        raise BenchError(f"the flops of {bits[0]} and up do not share one clock")
    return deck_node(clocks.pop(), ports), [deck_node(found[bit][1], ports) for bit in bits]


def line_taps(cells):
    """Deck nodes t0, t1, ... of the coarse start line, in order, as far as they go."""
    coarse = instance_path(cells, "tdc", "tdc_coarse")
    nets = {net for words in cells["tdc_coarse"]["body"] for net in words[1:]}
    taps, index = [], 0
    while f"t{index}" in nets:
        taps.append(f"xtdc.{coarse}.t{index}")
        index += 1
    if len(taps) < 2:
        raise BenchError("tdc_coarse has no start line taps t0, t1, ...")
    return tuple(taps)


def instance_path(cells, parent, child):
    """Lower-case instance name of parent's one instance of child."""
    return instance_words(cells, parent, child)[0].lower()


def coarse_flops(cells, bits):
    """(output port, instance path) of the coarse flop behind each coarse bit, in bit order."""
    instance = instance_words(cells, "tdc", "tdc_coarse")
    coarse = instance[0].lower()
    ports = cells["tdc"]["ports"]
    outer = dict(zip(cells["tdc_coarse"]["ports"], [pin.lower() for pin in instance[1:-1]]))
    found = {}
    for words in cells["tdc_coarse"]["body"]:
        pins = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and "q" in cells.get(pins[-1].lower(), {}).get("ports", []):
            q = pins[cells[pins[-1].lower()]["ports"].index("q")].lower()
            if outer.get(q) in bits:
                found[outer[q]] = f"{coarse}.{words[0].lower()}"
    missing = [bit for bit in bits if bit not in found]
    if missing or any(bit not in ports for bit in bits):
        raise BenchError(f"no coarse flop found for {', '.join(missing)}")
    return [(bit, found[bit]) for bit in bits]


# DECK

def pwl(points):
    chunks = []
    for index in range(0, len(points), 8):
        chunk = " ".join(f"{time:.9e} {value:.6g}" for time, value in points[index:index + 8])
        chunks.append(("+ " if index else "") + chunk)
    return "\n".join(chunks)


def pulse_points(times, level, high=HIGH):
    """Pulses high for high from each time; with high None they stay high."""
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + EDGE, level)]
        if high is not None:
            points += [(time + high, level), (time + high + EDGE, 0.0)]
    return points


def level_points(changes, first):
    points = [(0.0, first)]
    current = first
    for time, value in changes:
        if value != current:
            points += [(time, current), (time + EDGE, value)]
            current = value
    return points


def ramp_points(vdd):
    """Supply ramp with a corner every RAMP_STEP, which caps the time step there."""
    count = int(round(RAMP / RAMP_STEP))
    return [(index * RAMP_STEP, vdd * index / count) for index in range(count + 1)]


def logic_word(calibrate, gain, vdd):
    """Source levels for cal and g3..g0; the code inverters give the ports their complement."""
    if gain not in GAIN_WORDS:
        raise BenchError(f"gain code {gain} is not one of {sorted(GAIN_WORDS)}")
    ports = {"cal": bool(calibrate)}
    ports.update({f"g{3 - index}": bit == "1" for index, bit in enumerate(GAIN_WORDS[gain])})
    return {name: 0.0 if high else vdd for name, high in ports.items()}


def converter_lines(ports):
    """The converter instance and a code inverter on every output, from the tdc ports."""
    outputs = [port for port in ports if re.fullmatch(r"q[cf]\d+", port)]
    pins = ["0" if port == "vss" else port for port in ports]
    lines = ["* CONVERTER", "Xtdc " + " ".join(pins) + " tdc_mismatch", "", "* OUTPUT LOADS"]
    lines += [f"Xload_{port} vdd 0 {port} {port}_in code_inv" for port in outputs]
    return lines


def common_lines(header, netlist, flat, ports, title):
    return [f"* {title}", f".include {header}", f".include {netlist}", flat,
            f".include {DRIVERS}", *converter_lines(ports),
            f".options chgtol={CHGTOL:g} trtol={TRTOL:g} rshunt=1e11"]


def source_lines(starts, stops, words, change, vdd, supply, high=HIGH):
    """Supply, start and stop pulses and the logic words, each word from its change time."""
    sources = {name: level_points([(time, word[name]) for time, word in zip(change, words)], words[0][name])
               for name in words[0]}
    lines = ["", "* SOURCES", supply]
    for name, times in (("start", starts), ("stop", stops)):
        lines.append(f"V{name} {name}_src 0 pwl(\n+ " + pwl(pulse_points(times, vdd, high)) + " )")
    for name, points in sources.items():
        lines.append(f"V{name} {name}_logic 0 pwl(\n+ " + pwl(points) + " )")
    return lines


def ramped_supply(vdd):
    # the operating point with the supply on does not converge (latches and
    # floating stack nodes), so a deck without saved voltages ramps it up from zero
    return "Vdd vdd 0 pwl(\n+ " + pwl(ramp_points(vdd)) + " )"


def running_deck_text(header, netlist, flat, ports, conversions, data_name, vdd, probes=()):
    """Conversions one a period in one deck from a supply ramp; (dt, cal, gain), dt = stop minus start.

    This is the bench's former method, kept to check the saved-state one.
    Returns the deck and the (start, stop) edge times of each conversion.
    """
    starts = [FIRST + index * PERIOD for index in range(len(conversions))]
    stops = [start + dt for start, (dt, _, _) in zip(starts, conversions)]
    end = max(starts[-1], stops[-1]) + VALID_AFTER + 0.1e-9
    change = [start - 0.4 * PERIOD for start in starts]
    words = [logic_word(calibrate, gain, vdd) for _, calibrate, gain in conversions]
    outputs = [port for port in ports if re.fullmatch(r"q[cf]\d+", port)]
    lines = common_lines(header, netlist, flat, ports, "tdc conversions in one running deck")
    lines += source_lines(starts, stops, words, change, vdd, ramped_supply(vdd))
    vectors = " ".join(f"v({name})" for name in outputs + list(probes))
    lines += ["", f".tran 1p {end:.6e} 0 {MAX_STEP:.3e}", ".control", "run",
              "rusage traniter tranpoints", f"wrdata {data_name} {vectors}", "echo deck done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", list(zip(starts, stops))


def settle_deck_text(header, netlist, flat, ports, previous, raw_name, vdd):
    """The supply ramp, one conversion of previous and the reset, ending before the
    next conversion's edges would come in a run of conversions one a period.

    Its last point is the settled state that conversions after previous start from.
    """
    dt, calibrate, gain = previous
    start, stop = SETTLE_FIRST, SETTLE_FIRST + dt
    end = start + PERIOD - SETTLE_AHEAD
    lines = common_lines(header, netlist, flat, ports, "tdc settled state after one conversion")
    lines += source_lines([start], [stop], [logic_word(calibrate, gain, vdd)], [0.0], vdd, ramped_supply(vdd))
    return "\n".join(lines + saving_lines(end, raw_name)) + "\n"


def saving_lines(end, raw_name):
    """Transient to end that keeps only its last SAVED_SPAN, written as an ascii raw file."""
    return ["", f".tran 1p {end:.6e} {end - SAVED_SPAN:.6e} {MAX_STEP:.3e}", ".control", "run",
            "rusage traniter tranpoints", "set filetype=ascii", f"write {raw_name}", "echo deck done",
            ".endc", ".end"]


def word_deck_text(header, netlist, flat, ports, old, new, ic, raw_name, vdd):
    """From a settled state, the logic word changes from old to new (cal, gain) and
    settles; its last point is the state for conversions on the new word."""
    lines = common_lines(header, netlist, flat, ports, "tdc settled state on a new logic word")
    lines += source_lines([WORD_SETTLE], [WORD_SETTLE], [logic_word(*old, vdd), logic_word(*new, vdd)],
                          [0.0, WORD_AT], vdd, f"Vdd vdd 0 {vdd:.6g}")
    lines += ["", "* SAVED STATE", *ic]
    return "\n".join(lines + saving_lines(WORD_SETTLE, raw_name)) + "\n"


def conversion_deck_text(header, netlist, flat, ports, conversion, ic, data_name, vdd, vectors):
    """One conversion from saved node voltages: the start edge SETTLE_AHEAD after the
    deck's start, as in the settle deck, and the deck stopping 0.1 ns after the
    result is read, with no falling edge.

    Without uic the operating point is solved with the saved voltages held and then
    released, so every node starts consistent with its neighbours.
    """
    dt, calibrate, gain = conversion
    start = SETTLE_AHEAD
    stop = start + dt
    if stop < EARLIEST:
        raise BenchError(f"an input of {dt * 1e12:+.2f} ps puts the stop before the saved state's end")
    end = max(start, stop) + VALID_AFTER + 0.1e-9
    lines = common_lines(header, netlist, flat, ports, "tdc conversion from a settled state")
    lines += source_lines([start], [stop], [logic_word(calibrate, gain, vdd)], [0.0], vdd,
                          f"Vdd vdd 0 {vdd:.6g}", None)
    lines += ["", "* SAVED STATE", *ic]
    lines += ["", f".tran 1p {end:.6e} 0 {MAX_STEP:.3e}", ".control", "run",
              "rusage traniter tranpoints", f"wrdata {data_name} " + " ".join(f"v({name})" for name in vectors),
              "echo deck done", ".endc", ".end"]
    return "\n".join(lines) + "\n", (start, stop)


def raw_points(path):
    """Vector names and values of an ascii raw file, one row a time point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
        values = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except StopIteration:
        raise BenchError(f"{path} is not an ascii raw file") from None
    names = []
    for line in lines[first + 1:values]:
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"{path}: unread variable line '{line}'")
        names.append((words[1], words[2]))
    numbers = " ".join(lines[values + 1:]).split()
    width = len(names) + 1
    if not names or len(numbers) % width:
        raise BenchError(f"{path}: {len(numbers)} values do not fill rows of {len(names)} vectors")
    rows = np.array(numbers, dtype=float).reshape(-1, width)[:, 1:]
    return names, rows


def saved_voltages(path, driven):
    """Node voltages at the last point of a settle deck, and their largest change over it.

    Device-internal nodes (named with '#'), branch currents and the nodes that
    sources drive are left out; the rest are every node of the deck.
    """
    names, rows = raw_points(path)
    if rows.shape[0] < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    saved, change = {}, 0.0
    for index, (name, kind) in enumerate(names):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if node.lower() in driven:
            continue
        saved[node.lower()] = rows[-1, index]
        change = max(change, abs(rows[-1, index] - rows[0, index]))
    if not saved:
        raise BenchError(f"{path} holds no node voltage")
    return saved, change


def ic_lines(saved):
    names = sorted(saved)
    return [".ic " + " ".join(f"v({name})={saved[name]:.6e}" for name in names[index:index + 6])
            for index in range(0, len(names), 6)]


# CROSSING TIMES

def first_rise(time, value, level, low, high):
    """First rising crossing of level inside [low, high], or None."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("a waveform needs matching time and value columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time does not increase")
    found = edges(time, value, level, "rise")
    found = found[(found >= low) & (found <= high)]
    return float(found[0]) if found.size else None


def crossing_times(time, columns, level, low, high):
    """First rising crossing of every column inside one conversion's window."""
    times, missing = {}, []
    for name, value in columns.items():
        found = first_rise(time, value, level, low, high)
        if found is None:
            missing.append(name)
        else:
            times[name] = found
    if missing:
        raise BenchError(f"no crossing between {low:.4e} and {high:.4e} s on {', '.join(missing)}")
    return times


def line_position(taps, clock, aperture=0.0):
    """Where the clock falls among a line's taps, as a code with a fraction.

    Flop k reads 1 once tap k plus the aperture has crossed before the clock,
    so the integer part is the code the flops give. Outside the taps the end
    intervals are extended.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size < 2 or not np.all(np.isfinite(taps)) or not math.isfinite(clock):
        raise BenchError("a line position needs two or more tap crossings and a clock crossing")
    steps = np.diff(taps)
    if np.any(steps <= 0):
        raise BenchError("line taps do not cross in order")
    moment = clock - aperture
    if moment < taps[0]:
        return 1.0 + (moment - taps[0]) / steps[0]
    if moment >= taps[-1]:
        return float(taps.size) + (moment - taps[-1]) / steps[-1]
    passed = int(np.searchsorted(taps, moment, side="right"))
    return passed + (moment - taps[passed - 1]) / steps[passed - 1]


def aperture_bracket(readings):
    """Range of the flop aperture that agrees with every code read.

    readings are (taps, clock, code): code m needs tap m-1 + aperture <= clock
    < tap m + aperture. When the codes disagree the low end passes the high end.
    """
    low, high = -math.inf, math.inf
    for taps, clock, code in readings:
        if not 0 <= code <= len(taps):
            raise BenchError(f"code {code} is outside a line of {len(taps)} taps")
        if code > 0:
            high = min(high, clock - taps[code - 1])
        if code < len(taps):
            low = max(low, clock - taps[code])
    return low, high


def aperture_estimate(bracket):
    """Middle of the bracket, which also least violates codes that disagree."""
    low, high = bracket
    if not (math.isfinite(low) and math.isfinite(high)):
        raise BenchError("the codes do not bound the flop aperture on both sides")
    return 0.5 * (low + high)


def coarse_thresholds(readings, aperture):
    """Input at which each coarse flop turns over, from the crossing times.

    readings are (dt, taps, clock, start, stop). A tap is timed from the start
    edge and the clock from the stop edge, so flop k turns over at
    dt = (tap k - start) - (clock - stop) + aperture. Where the inputs differ,
    that estimate is fitted as a line in dt and solved for the point where it
    equals dt.
    """
    if not readings:
        raise BenchError("coarse thresholds need one conversion or more")
    inputs = np.array([dt for dt, _, _, _, _ in readings])
    estimates = np.array([[tap - start - (clock - stop) + aperture for tap in taps]
                          for _, taps, clock, start, stop in readings])
    if np.ptp(inputs) == 0:
        return estimates.mean(axis=0)
    thresholds = []
    for column in estimates.T:
        slope, offset = np.polyfit(inputs, column, 1)
        thresholds.append(offset / (1.0 - slope))
    return np.array(thresholds)


def nearest_boundaries(thresholds):
    """Flop of the boundary nearest zero input and of the boundary on the other side of zero."""
    thresholds = np.asarray(thresholds, dtype=float)
    nearest = int(np.argmin(np.abs(thresholds)))
    other = nearest + 1 if thresholds[nearest] < 0 else nearest - 1
    if not 0 <= other < thresholds.size:
        raise BenchError("zero input does not lie between two coarse boundaries")
    return tuple(sorted((nearest, other)))


# CONVERSIONS

def thermometer(bits):
    """Ones count, which reads a thermometer with one bubble as its nearest code."""
    return int(sum(bits))


def phase(n, m):
    return FINE_PER_STAGE * n + m - ZERO_OFFSET


@dataclass
class Conversion:
    dt: float
    calibrate: bool
    gain: int
    n: int
    m: int
    start: float
    stop: float
    coarse_taps: tuple
    coarse_clock: float
    fine_taps: tuple
    fine_clock: float
    residue_edges: tuple  # lead, lag
    amplified_edges: tuple  # lead, lag

    @property
    def code(self):
        return phase(self.n, self.m)

    @property
    def residue(self):
        return self.residue_edges[1] - self.residue_edges[0]

    @property
    def amplified(self):
        return self.amplified_edges[1] - self.amplified_edges[0]


def timed_conversion(conversion, code, times, edge_times, nodes):
    """One conversion's record from its crossing times, keyed by deck node."""
    (dt, calibrate, gain), (start, stop) = conversion, edge_times
    coarse_clock, coarse_taps = nodes["coarse"]
    fine_clock, fine_taps = nodes["fine"]
    return Conversion(dt, bool(calibrate), gain, code[0], code[1], start, stop,
                      tuple(times[tap] for tap in coarse_taps), times[coarse_clock],
                      tuple(times[tap] for tap in fine_taps), times[fine_clock],
                      tuple(times[node] for node in nodes["residue"]),
                      tuple(times[node] for node in nodes["amplified"]))


class Converter:
    def __init__(self, header, netlist, seed, folder):
        tdc_text = (ROOT / "circuits" / "tdc.sp").read_text()
        cells = subcircuits(Path(netlist).read_text() + "\n" + tdc_text)
        for needed in ("tdc", "tdc_coarse", "tdc_fine", "tda", "code_inv"):
            if needed not in cells:
                raise BenchError(f"subcircuit {needed} is missing from the netlist")
        self.flat, self.devices = mismatch_tdc(cells, seed)
        self.ports = cells["tdc"]["ports"]
        self.coarse_bits = output_ports(self.ports, "qc")
        self.fine_bits = output_ports(self.ports, "qf")
        self.nodes = {
            "coarse": line_nodes(cells, self.coarse_bits),
            "fine": line_nodes(cells, self.fine_bits),
            "residue": tuple(deck_node(net, self.ports)
                             for net in instance_nets(cells, "tdc", RESIDUE_PORTS[0], RESIDUE_PORTS[1:])),
            "amplified": tuple(deck_node(net, self.ports)
                               for net in instance_nets(cells, "tdc", AMPLIFIED_PORTS[0], AMPLIFIED_PORTS[1:])),
            "line": line_taps(cells),
        }
        self.flop_halves = {flop: (bit, f"xtdc.{prefix}.zero")
                            for flop, (bit, prefix) in enumerate(coarse_flops(cells, self.coarse_bits))}
        self.header, self.netlist = header, netlist
        self.vdd = spicerun.supply_voltage(header)
        self.folder = Path(folder)
        self.decks = 0
        self.conversions = 0
        self.points = 0
        self.lock = threading.Lock()
        self.states, self.saved = {}, {}  # settled states by (previous conversion, logic word)
        self.settle_change = 0.0
        self.settle_decks = 0
        self.history = []  # every counted conversion, for the flop apertures
        self.done = {}  # every conversion by (conversion, previous, timed), so none is simulated twice
        self.stage = None

    @property
    def top(self):
        return len(self.fine_bits)

    def timed_nodes(self):
        names = [self.nodes["coarse"][0], *self.nodes["coarse"][1], self.nodes["fine"][0],
                 *self.nodes["fine"][1], *self.nodes["residue"], *self.nodes["amplified"], *self.nodes["line"]]
        return list(dict.fromkeys(names))

    def deck_name(self, kind):
        with self.lock:
            self.decks += 1
            return f"{kind}{self.decks:03d}"

    def run(self, text, name):
        with DECK_SLOTS:
            log = spicerun.run(text, self.folder, name)
        points = re.search(r"timepoints\s*=\s*(\d+)", log, re.IGNORECASE)
        with self.lock:
            self.points += int(points.group(1)) if points else 0
        return log

    def state(self, key, make):
        """.ic lines of a settled state, simulated once from the deck text that make(name) gives."""
        with self.lock:
            mine = key not in self.states
            if mine:
                self.states[key] = threading.Event()
            event = self.states[key]
        if mine:
            try:
                name = self.deck_name("settle")
                self.run(make(name), name)
                saved, change = saved_voltages(self.folder / f"{name}.raw", DRIVEN)
                if change > SETTLED:
                    raise BenchError(f"{name}: a node still moved {change * 1e3:.1f} mV over its last "
                                     f"{SAVED_SPAN * 1e12:.0f} ps")
                self.saved[key] = ic_lines(saved)
                with self.lock:
                    self.settle_decks += 1
                    self.settle_change = max(self.settle_change, change)
            except Exception as error:
                self.saved[key] = error
            event.set()
        event.wait()
        if isinstance(self.saved[key], Exception):
            raise self.saved[key]
        return self.saved[key]

    def settled(self, previous, word):
        """.ic lines of the state after a conversion of previous, with the logic word set."""
        previous, word = tuple(previous), tuple(word)
        base = self.state(previous, lambda name: settle_deck_text(
            self.header, self.netlist, self.flat, self.ports, previous, f"{name}.raw", self.vdd))
        if word == previous[1:]:
            return base
        return self.state((previous, word), lambda name: word_deck_text(
            self.header, self.netlist, self.flat, self.ports, previous[1:], word, base, f"{name}.raw", self.vdd))

    def convert_one(self, conversion, previous, names):
        ic = self.settled(previous, conversion[1:])
        name = self.deck_name("conversion")
        bits = self.coarse_bits + self.fine_bits
        vectors = list(dict.fromkeys(bits + names))
        text, edge = conversion_deck_text(self.header, self.netlist, self.flat, self.ports, conversion, ic,
                                          f"{name}.txt", self.vdd, vectors)
        self.run(text, name)
        data = spicerun.read_wrdata(self.folder / f"{name}.txt", vectors)
        when = max(edge) + VALID_AFTER
        return self.read_code(data, when, name), edge, when, data

    def read_code(self, data, when, name):
        """(coarse, fine) from the output bits at when, none of them part way."""
        if when > data["time"][-1]:
            raise BenchError(f"{name} ended before {when:g} s")
        high = {}
        for bit in self.coarse_bits + self.fine_bits:
            value = np.interp(when, data["time"], data[bit])
            if 0.2 * self.vdd < value < 0.8 * self.vdd:
                raise BenchError(f"{name}: {bit} at {value:.3f} V when read at {when:g} s")
            high[bit] = value > self.vdd / 2
        return (thermometer(high[bit] for bit in self.coarse_bits),
                thermometer(high[bit] for bit in self.fine_bits))

    def convert(self, conversions, after, probes=(), timed=True):
        """Code and crossing times of each conversion, read VALID_AFTER after its later edge.

        Each conversion runs in a deck of its own from the settled state after a
        conversion of after, (dt, cal, gain), so every one sees the same history
        (the branch that after took). The waveforms of probes are kept with each.
        """
        if not conversions:
            return []
        names = self.timed_nodes() if timed else []
        extra = [probe for probe in dict.fromkeys(probes) if probe not in names]
        keys = [(tuple(conversion), tuple(after), timed) for conversion in conversions]
        with self.lock:
            known = {key: self.done[key] for key in keys
                     if key in self.done and all(probe in self.done[key].waves for probe in extra)}
        new = list(dict.fromkeys(key for key in keys if key not in known))
        with ThreadPoolExecutor(max_workers=max(len(new), 1)) as pool:
            done = list(pool.map(lambda key: self.convert_one(key[0], key[1], names + extra), new))
        results = []
        for (conversion, _, _), (code, edge, when, data) in zip(new, done):
            if not timed:
                result = Conversion(*conversion, *code, *edge, (), None, (), None, (), ())
            else:
                times = crossing_times(data["time"], {node: data[node] for node in names},
                                       self.vdd / 2, min(edge), when)
                result = timed_conversion(conversion, code, times, edge, self.nodes)
                result.line = tuple(times[node] for node in self.nodes["line"])
            result.waves = {name: data[name] for name in ["time", *extra]}
            results.append(result)
        with self.lock:
            self.conversions += len(results)
            if timed:
                self.history += results
            self.done.update(zip(new, results))
            known.update(zip(new, results))
        return [known[key] for key in keys]

    def codes(self, conversions, after, probes=()):
        """(n, m) for each conversion, without crossing times, for the bisection."""
        return [(result.n, result.m) for result in self.convert(conversions, after, probes=probes, timed=False)]

    def apertures(self):
        """Coarse and fine flop apertures from every code read so far, with their brackets."""
        coarse = aperture_bracket([(result.coarse_taps, result.coarse_clock, result.n) for result in self.history])
        fine = aperture_bracket([(result.fine_taps, result.fine_clock, result.m) for result in self.history])
        return (aperture_estimate(coarse), coarse), (aperture_estimate(fine), fine)

    def position(self, result, fine_aperture):
        """Continuous phase of a conversion in LSB: its coarse code and the fine clock's place among the taps."""
        return FINE_PER_STAGE * result.n + line_position(result.fine_taps, result.fine_clock,
                                                         fine_aperture) - ZERO_OFFSET


def line_stages(results):
    """Mean time of each start-line stage, t0 to t1 onwards, over conversions."""
    lines = np.array([result.line for result in results], dtype=float)
    if lines.ndim != 2 or lines.shape[0] == 0 or lines.shape[1] < 2:
        raise BenchError("line stages need the start-line taps of one conversion or more")
    stages = np.diff(lines, axis=1).mean(axis=0)
    if np.any(stages <= 0):
        raise BenchError("start-line taps do not cross in order")
    return stages


def tap_stage(stages):
    """Coarse stage, the mean over the stages that the coarse taps t1 to t13 span."""
    first, last = STAGE_SPAN
    return float(np.mean(stages[first:last]))


def stage_spread(stages):
    """Largest distance of a stage from the mean, over t1 to t18, as a fraction."""
    inner = np.asarray(stages[1:], dtype=float)
    return float(np.max(np.abs(inner / inner.mean() - 1.0)))


def pair_stages(stages):
    """The stage that each cal pair's one-stage reading spans: tap 2j+6 to 2j+7 for codes 2j-1 and 2j."""
    return [stages[one + 6] for one, _ in TRIM_PAIRS]


# GAIN TRIM

def trim_inputs(stage, zero_code):
    """Mid-stage inputs for each tap pair, so the coarse decision is never marginal."""
    return [(n - zero_code) * stage for pair in TRIM_PAIRS for n in pair]


def cal_readings(codes):
    """Mean fine code of the zero-stage (even n) and one-stage (odd n) conversions."""
    expected = [n for pair in TRIM_PAIRS for n in pair]
    if len(codes) != len(expected):
        raise BenchError(f"trim needs {len(expected)} conversions, got {len(codes)}")
    zero, one = [], []
    for want, (n, m) in zip(expected, codes):
        if n != want:
            raise BenchError(f"trim conversion for tap {want} decided tap {n}")
        (one if want % 2 else zero).append(m)
    return sum(zero) / len(zero), sum(one) / len(one)


def trim_reading(codes):
    """Fine steps in one coarse stage, the one-stage minus the zero-stage residue
    summed over the tap pairs and divided by their number."""
    zero, one = cal_readings(codes)
    return one - zero


def pair_rejection(one, zero, top):
    """Why a cal pair cannot be used, or None: a fine code at the line's floor or top clips.

    A one-stage reading at the top over a zero-stage reading in range gives a
    lower bound, top minus zero; as in the logic, the pair is kept while that
    bound lies above 8 steps, since it then reads the code as too high.
    """
    for label, (_, m) in (("one-stage", one), ("zero-stage", zero)):
        if m <= 0:
            return f"{label} reading at the floor (fine code {m})"
        if m >= top and not (label == "one-stage" and 0 < zero[1] < top and top - zero[1] > FINE_PER_STAGE):
            return f"{label} reading at the top (fine code {m})"
    return None


def clipped_pairs(codes, top):
    """Indices of the kept pairs whose one-stage reading sits at the top, a bound only."""
    used, _ = usable_pairs(codes, top)
    return [index for index in used if codes[2 * index][1] >= top]


def usable_pairs(codes, top):
    """Indices of the tap pairs whose readings are inside the fine range, and the
    reasons for the others."""
    cal_readings(codes)
    used, rejected = [], {}
    for index in range(len(TRIM_PAIRS)):
        reason = pair_rejection(codes[2 * index], codes[2 * index + 1], top)
        if reason is None:
            used.append(index)
        else:
            rejected[index] = reason
    return used, rejected


def pair_reading(codes, top):
    """Fine steps a stage from the codes of the usable pairs."""
    used, _ = usable_pairs(codes, top)
    if not used:
        raise BenchError("every cal pair reads the fine line's floor or top")
    return sum(codes[2 * index][1] - codes[2 * index + 1][1] for index in used) / len(used)


def fine_steps_a_stage(positions, used):
    """Mean one-stage minus zero-stage continuous position over the usable pairs."""
    if not used:
        raise BenchError("no usable cal pair for the fine step")
    if len(positions) != 2 * len(TRIM_PAIRS):
        raise BenchError(f"fine step needs {2 * len(TRIM_PAIRS)} positions, got {len(positions)}")
    steps = sum(positions[2 * index] - positions[2 * index + 1] for index in used) / len(used)
    if not steps > 0:
        raise BenchError("one-stage readings do not sit above the zero-stage ones")
    return steps


def next_trim_code(readings):
    """Gain code to read next, or None once two read codes bracket 8 steps or none is left."""
    if any(value == FINE_PER_STAGE for value in readings.values()):
        return None
    low = [code for code, value in readings.items() if value < FINE_PER_STAGE]
    high = [code for code, value in readings.items() if value > FINE_PER_STAGE]
    if low and high:
        return None
    code = max(low) + 1 if low else min(high) - 1
    return code if code in GAIN_WORDS else None


def chosen_trim_code(readings):
    """The code nearest 8 steps of the two that bracket it, the lower one on a tie."""
    exact = [code for code, value in readings.items() if value == FINE_PER_STAGE]
    if exact:
        return min(exact)
    low = [code for code, value in readings.items() if value < FINE_PER_STAGE]
    high = [code for code, value in readings.items() if value > FINE_PER_STAGE]
    if not low or not high:
        text = ", ".join(f"code {code}: {value:.2f}" for code, value in sorted(readings.items()))
        raise BenchError(f"no two gain codes bracket {FINE_PER_STAGE} fine steps ({text})")
    pair = (max(low), min(high))
    return min(pair, key=lambda code: (abs(readings[code] - FINE_PER_STAGE), code))


# CODE EDGES

def crossing(values, threshold, low, high):
    """Bracket of the first input in [low, high] whose value reaches threshold.

    values maps input to value. Returns (below, above): above is the least
    input in the window that reaches threshold and below the greatest input
    under it that does not; either is None when no sample shows it.
    """
    inside = sorted(time for time in values if low <= time <= high)
    above = next((time for time in inside if values[time] >= threshold), None)
    under = [time for time in inside if values[time] < threshold and (above is None or time < above)]
    return (under[-1] if under else None), above


def next_probe(bracket, step, resolution, low, high):
    """Input to convert next for one edge, or None once its bracket is within resolution.

    A missing side is looked for one step outward, never past the window.
    """
    below, above = bracket
    if below is None and above is None:
        raise BenchError("no sample inside the edge's window")
    if below is None:
        probe = above - step
        if probe < low - 1e-18:
            raise BenchError(f"no input from {low * 1e12:.2f} ps up reads below the edge")
        return max(probe, low)
    if above is None:
        probe = below + step
        if probe > high + 1e-18:
            raise BenchError(f"no input up to {high * 1e12:.2f} ps reaches the edge")
        return min(probe, high)
    if above - below > resolution:
        return 0.5 * (below + above)
    return None


def edge_time(bracket):
    below, above = bracket
    if below is None or above is None:
        raise BenchError("edge is not bracketed")
    return 0.5 * (below + above)


# TRANSFER FIGURES

def fine_step(first_edge, first_code, last_edge, last_code):
    """Mean code width between the edges where two codes begin."""
    if last_code <= first_code:
        raise BenchError(f"code {last_code} does not follow code {first_code} inside the stage")
    width = (last_edge - first_edge) / (last_code - first_code)
    if width <= 0:
        raise BenchError("code edges inside the stage run backwards")
    return width


def boundary_dnl(start_before, boundary, end_after, code_before, code_after, lsb):
    """DNL of the codes either side of a coarse boundary, and -1 for each code it skips.

    start_before is where code_before begins, end_after where code_after ends.
    One code on both sides is a single code that spans the boundary.
    """
    if lsb <= 0:
        raise BenchError("fine step must be positive")
    if code_after < code_before:
        raise BenchError(f"code falls from {code_before} to {code_after} across the coarse boundary")
    if not start_before <= boundary <= end_after:
        raise BenchError("code edges around the coarse boundary are out of order")
    if code_after == code_before:
        return [(end_after - start_before) / lsb - 1.0]
    missing = [-1.0] * (code_after - code_before - 1)
    return [(boundary - start_before) / lsb - 1.0, *missing, (end_after - boundary) / lsb - 1.0]


def largest_magnitude(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to take the largest of")
    return float(np.max(np.abs(values)))


def zero_point_error(inputs, codes, lsb):
    """Largest distance of a code from the ideal code interval of its input, in LSB."""
    if lsb <= 0 or len(inputs) != len(codes) or not codes:
        raise BenchError("zero points need one code for each input and a positive LSB")
    errors = [abs(code + 0.5 - dt / lsb) - 0.5 for dt, code in zip(inputs, codes)]
    return max(max(errors), 0.0)


# SEARCH

class Transfer:
    """Code edges around three coarse boundaries of one converter at one gain code."""

    def __init__(self, stage, zero_code, hints=None):
        self.stage, self.zero_code = stage, zero_code
        self.hints = hints or {}  # expected boundary for each coarse threshold
        self.gain, self.lsb = None, stage / FINE_PER_STAGE
        self.coarse = {}  # coarse code of every input converted, at any gain and cal
        self.by_gain = {}  # (n, m) of the inputs converted with cal low, for each gain code
        self.thresholds = (zero_code, zero_code + 1, zero_code + MID_BOUNDARY)

    def add(self, conversions, codes):
        for (dt, calibrate, gain), (n, m) in zip(conversions, codes):
            self.coarse[dt] = n
            if not calibrate:
                self.by_gain.setdefault(gain, {})[dt] = (n, m)

    @property
    def codes(self):
        return self.by_gain.get(self.gain, {})

    def window(self, threshold):
        centre = (threshold - self.zero_code - 0.5) * self.stage
        return centre - self.stage, centre + self.stage

    def boundary_probes(self):
        """Next input for each coarse boundary, bisected on codes at any gain.

        A boundary with no code in its window yet is first tried where the
        hints put it, or else in the middle of the window.
        """
        probes = []
        for threshold in self.thresholds:
            low, high = self.window(threshold)
            bracket = crossing(self.coarse, threshold, low, high)
            if bracket == (None, None):
                if threshold in self.hints:
                    probes += [self.hints[threshold] - self.lsb, self.hints[threshold] + self.lsb]
                else:
                    probes.append(0.5 * (low + high))
                continue
            probe = next_probe(bracket, 0.5 * self.stage, RESOLUTION * self.lsb, low, high)
            if probe is not None:
                probes.append(probe)
        return probes

    def edges(self, threshold):
        """Brackets of a boundary, of the edge where the code before it begins and of
        the edge where the code after it ends, all at this gain code."""
        low, high = self.window(threshold)
        codes = self.codes
        boundary = crossing({time: code[0] for time, code in codes.items()}, threshold, low, high)
        if None in boundary:
            return boundary, None, None, None
        before, after = phase(*codes[boundary[0]]), phase(*codes[boundary[1]])
        phases = {time: phase(*code) for time, code in codes.items()}
        margin = SIDE_WINDOW * self.lsb
        start = (crossing(phases, before, boundary[0] - margin, boundary[0]),
                 boundary[0] - margin, boundary[0])
        end = (crossing(phases, after + 1, boundary[1], boundary[1] + margin),
               boundary[1], boundary[1] + margin)
        return boundary, start, end, (before, after)

    def transfer_probes(self):
        probes = []
        resolution = RESOLUTION * self.lsb
        for threshold in self.thresholds:
            boundary, start, end, _ = self.edges(threshold)
            low, high = self.window(threshold)
            if start is None:
                # first round at this gain: a grid about one LSB apart over the bracket
                below, above = crossing(self.coarse, threshold, low, high)
                if below is None or above is None:
                    raise BenchError(f"coarse boundary {threshold - 1}|{threshold} is not bracketed")
                count = max(int(np.ceil((above - below) / self.lsb)), 1)
                probes += [below + index * (above - below) / count for index in range(count + 1)]
                probes += [below - self.lsb, above + self.lsb]
                continue
            for bracket, side_low, side_high in ((boundary, low, high), start, end):
                probe = next_probe(bracket, self.lsb, resolution, side_low, side_high)
                if probe is not None:
                    probes.append(probe)
        return sorted(set(probes) - set(self.codes))

    def figures(self):
        """Stage, fine step, boundary DNL and the edges they came from."""
        found = {}
        for threshold in self.thresholds:
            boundary, start, end, codes = self.edges(threshold)
            if start is None:
                raise BenchError(f"coarse boundary {threshold - 1}|{threshold} has no code at gain {self.gain}")
            found[threshold] = (edge_time(boundary), edge_time(start[0]), edge_time(end[0]), codes)
        lower, upper = found[self.thresholds[0]], found[self.thresholds[1]]
        stage = upper[0] - lower[0]
        lsb = fine_step(lower[2], lower[3][1] + 1, upper[1], upper[3][0])
        dnl = []
        for boundary, start, end, (before, after) in found.values():
            dnl += boundary_dnl(start, boundary, end, before, after, lsb)
        return stage, lsb, dnl, found


# BOUNDARIES

def jump_bracket(readings, flop):
    """The nearest conversions below and above a coarse boundary, or None for a
    side that none reads; readings are (dt, n, ...)."""
    below = [reading for reading in readings if reading[1] <= flop]
    above = [reading for reading in readings if reading[1] > flop]
    return (max(below) if below else None), (min(above) if above else None)


def next_jump_input(readings, flop, estimate, lsb, searched):
    """The next single conversion of a boundary's jump search, or None once a
    conversion on each side lies within JUMP_OFFSET of the other.

    readings are (dt, n) of every conversion near the boundary so far, and
    searched those of the search itself. The search converts the estimate,
    then the input JUMP_OFFSET from it towards the other side, and so on in
    turn with the caller's new estimate, which must come from conversions that
    close together. An estimate outside the bracket halves it instead, and a
    side that no conversion reads is then looked for half an LSB past the
    nearest one.
    """
    low, high = jump_bracket(readings, flop)
    if low is not None and high is not None and high[0] - low[0] <= JUMP_OFFSET + 1e-18:
        return None
    inside = (low is None or estimate > low[0]) and (high is None or estimate < high[0])
    if len(searched) % 2 == 0 and inside:
        margin = JUMP_OFFSET if low is None or high is None else min(JUMP_OFFSET, (high[0] - low[0]) / 4)
        floor = -math.inf if low is None else low[0] + margin
        ceiling = math.inf if high is None else high[0] - margin
        return min(max(estimate, floor), ceiling)
    if len(searched) % 2 == 1:
        last, side = searched[-1]
        towards = last + JUMP_OFFSET if side <= flop else last - JUMP_OFFSET
        if (low is None or towards > low[0]) and (high is None or towards < high[0]):
            return towards
    if low is None:
        return high[0] - DNL_OFFSET * lsb
    if high is None:
        return low[0] + DNL_OFFSET * lsb
    return 0.5 * (low[0] + high[0])


def largest_jump(readings):
    """Largest code step between neighbouring inputs, in LSB; readings are (dt, code)."""
    codes = [code for _, code in sorted(readings)]
    if len(codes) < 2:
        raise BenchError("a code jump needs two conversions or more")
    return max(abs(second - first) for first, second in zip(codes, codes[1:]))


def straddles(readings):
    """True when the conversions around a boundary read two coarse codes; readings are (dt, n)."""
    return len({n for _, n in readings}) > 1


def boundary_edges(low_reading, high_reading, boundary, lsb, top):
    """Code just before and just after the boundary and where they begin and end.

    Each reading is (dt, n, p), p the continuous fine position. The lower one
    is carried up to the boundary and the upper one down to it along the fine
    step. Fine code 0 holds every position below 1 and the top code every
    position above the top, so a clipped code is as wide as its overshoot.
    """
    (low_dt, low_n, low_p), (high_dt, high_n, high_p) = low_reading, high_reading
    before = low_p + (boundary - low_dt) / lsb
    after = high_p - (high_dt - boundary) / lsb
    fine_before = min(max(math.ceil(before) - 1, 0), top)
    fine_after = min(max(math.floor(after), 0), top)
    begin = min(fine_before, before)
    end = max(fine_after + 1, after) if fine_after == top else fine_after + 1
    start_before = boundary - (before - begin) * lsb
    end_after = boundary + (end - after) * lsb
    return start_before, end_after, phase(low_n, fine_before), phase(high_n, fine_after)


def boundary_readings_dnl(readings, boundary, lsb, top):
    """DNL at one coarse boundary from conversions around it, without bisection.

    readings are (dt, n, code, p). Every conversion below the boundary is
    paired with every one above it (boundary_edges), and the largest DNL of
    any pair counts. A code that falls from one input to the next counts its
    fall plus one, since the codes it passes back over are read twice.
    """
    if lsb <= 0:
        raise BenchError("fine step must be positive")
    readings = sorted(readings)
    coarse = sorted({n for _, n, _, _ in readings})
    if len(coarse) != 2 or coarse[1] != coarse[0] + 1:
        raise BenchError(f"conversions around the boundary read coarse codes {coarse}")
    below = [(dt, n, p) for dt, n, _, p in readings if n == coarse[0]]
    above = [(dt, n, p) for dt, n, _, p in readings if n == coarse[1]]
    boundary = min(max(boundary, max(dt for dt, _, _ in below)), min(dt for dt, _, _ in above))
    dnl = [float(first[2] - second[2] + 1) for first, second in zip(readings, readings[1:]) if second[2] < first[2]]
    for low in below:
        for high in above:
            start_before, end_after, code_before, code_after = boundary_edges(low, high, boundary, lsb, top)
            if code_after < code_before:
                dnl.append(float(code_before - code_after + 1))
            else:
                dnl += boundary_dnl(start_before, boundary, end_after, code_before, code_after, lsb)
    return dnl


# CONVERTER RUN

def lsb_text(value):
    return f"{value:+.3f}"


def lock_point(gain):
    """The conversion before every counted one: zero input, cal low, at gain."""
    return (0.0, False, gain)


def trim_converter(converter, label, inputs):
    """Cal readings from gain code 8 towards the pair of codes that bracket 8 steps.

    Every reading starts from the state after a conversion at the lock point on
    the gain code that the logic holds from reset, whose lead branch no cal pair
    uses, with the cal word set since. Returns the chosen code, or None and the
    reason when the trim cannot choose.
    """
    readings, decks, gain = {}, {}, NOMINAL_GAIN
    while gain is not None:
        conversions = [(dt, True, gain) for dt in inputs]
        cal = converter.convert(conversions, lock_point(NOMINAL_GAIN))
        if gain == NOMINAL_GAIN and converter.stage is None:
            converter.stage = tap_stage(line_stages(cal))
        codes = [(result.n, result.m) for result in cal]
        used, rejected = usable_pairs(codes, converter.top)
        decks[gain] = (cal, used)
        for index, reason in rejected.items():
            pair = TRIM_PAIRS[index]
            say(f"{label}: gain code {gain}, cal pair {pair[0]}/{pair[1]} rejected, {reason}")
        if not used:
            return None, readings, decks, f"every cal pair at gain code {gain} reads the fine floor or top"
        readings[gain] = pair_reading(codes, converter.top)
        say(f"{label}: gain code {gain} reads {readings[gain]:.3f} fine steps a stage from {len(used)} pairs")
        sys.stdout.flush()
        gain = next_trim_code(readings)
    try:
        return chosen_trim_code(readings), readings, decks, None
    except BenchError as error:
        return None, readings, decks, str(error)


def converter_thresholds(converter, label):
    """Coarse thresholds from every conversion so far, with the coarse aperture from their codes."""
    (aperture, bracket), _ = converter.apertures()
    rows = [(result.dt, result.coarse_taps, result.coarse_clock, result.start, result.stop)
            for result in converter.history]
    thresholds = coarse_thresholds(rows, aperture)
    say(f"{label}: coarse aperture {aperture * 1e12:+.3f} ps from codes "
          f"({bracket[0] * 1e12:+.3f} to {bracket[1] * 1e12:+.3f} ps)")
    say(f"{label}: coarse thresholds " + " ".join(f"{value * 1e12:+.3f}" for value in thresholds) + " ps")
    return thresholds


def print_conversion(label, tag, result, position):
    say(f"{label}: {tag} {result.dt * 1e12:+.3f} ps gain {result.gain}: coarse {result.n} fine {result.m} "
          f"code {result.code}, position {position:+.3f}, residue {result.residue * 1e12:.3f} ps, "
          f"amplified {result.amplified * 1e12:.3f} ps")


def imbalance(result, flop, halves, clock_node_time):
    """The flop's latch imbalance, q minus its other half, against time from its clock edge."""
    q, other = halves[flop]
    return result.waves["time"] - clock_node_time, result.waves[q] - result.waves[other]


def imbalance_threshold(readings, level):
    """Input at which a coarse flop's latch imbalance is zero, from conversions near it.

    readings are (dt, time from the clock, imbalance). While the latch is still
    linear its imbalance grows as exp(t/tau) times the input's distance from
    threshold, so at one time after the clock it is a line in dt. The time is
    where the largest imbalance first reaches level; the line through the
    readings there gives the threshold.
    """
    if len(readings) < 2 or len({dt for dt, _, _ in readings}) < 2:
        raise BenchError("a threshold from the latch imbalance needs two inputs")
    grid = np.arange(0.0, 150e-12, 0.02e-12)
    curves = np.array([np.interp(grid, time, value) for _, time, value in readings])
    reached = np.nonzero(np.max(np.abs(curves), axis=0) >= level)[0]
    if reached.size == 0:
        raise BenchError(f"no latch imbalance reached {level * 1e3:.0f} mV within 150 ps of the clock")
    at = reached[0]
    slope, offset = np.polyfit([dt for dt, _, _ in readings], curves[:, at], 1)
    if not slope > 0:
        raise BenchError("the latch imbalance does not grow with the input")
    return -offset / slope, grid[at]


def next_guess(estimate, readings, flop, lsb):
    """The threshold estimate, moved at least one LSB past a pair that read one side only.

    readings are (dt, n). Extrapolated from one side the latch imbalance
    falls short, so without this a pair could land on the same side again.
    """
    inputs = [dt for dt, _ in readings]
    if all(n <= flop for _, n in readings):
        return max(estimate, max(inputs) + DNL_OFFSET * lsb)
    if all(n > flop for _, n in readings):
        return min(estimate, min(inputs) - DNL_OFFSET * lsb)
    return estimate


def boundary_threshold(converter, label, flop, results, tag):
    """Threshold of flop from the latch imbalance of results, printed at two levels."""
    readings = [(result.dt, *imbalance(result, flop, converter.flop_halves, result.coarse_clock))
                for result in results]
    found = []
    for level in IMBALANCE_LEVELS:
        threshold, when = imbalance_threshold(readings, level * converter.vdd)
        found.append(threshold)
        say(f"{label}: boundary {flop}|{flop + 1} threshold {threshold * 1e12:+.4f} ps from the latch "
              f"imbalance of the {tag} conversions, {when * 1e12:.1f} ps after the clock "
              f"({level:.2f} of the supply)")
    return found[-1]


def measure_converter(converter, label, stage, zero_code, nominal, located):
    """Trim, fine step and boundary figures of one converter from crossing times.

    located holds the nominal's thresholds once it has placed them (an event and
    a dict); a seed starts its boundary conversions from them.
    """
    # a seed takes its own stage from its first cal conversions
    converter.stage = stage if nominal else None
    inputs = trim_inputs(stage, zero_code)
    chosen, readings, decks, problem = trim_converter(converter, label, inputs)
    if chosen is None:
        # the boundaries are still converted for their codes, at gain code 8
        say(f"{label}: trim failed, {problem}")
        gain = NOMINAL_GAIN
    else:
        gain = chosen
        say(f"{label}_trim_code = {gain}")

    # BOUNDARY CONVERSIONS
    # Crossing times place each threshold to within about an LSB, because the
    # flop's aperture is known only from the codes read. Two conversions half an
    # LSB either side of that place it again from the latch imbalance, to a few
    # tens of fs; a seed whose two conversions read one coarse code gets a
    # second pair. The nominal then converts four inputs 0.05 ps apart around
    # it, and again around a new estimate from those if they read one coarse code.
    thresholds = converter_thresholds(converter, label)
    flops = nearest_boundaries(thresholds)
    if not nominal:
        located["done"].wait()
        for flop, value in located["thresholds"].items():
            if flop in flops:
                thresholds[flop] = value
                say(f"{label}: boundary {flop}|{flop + 1} first tried at the nominal's threshold "
                      f"{value * 1e12:+.3f} ps")
    design_lsb = converter.stage / FINE_PER_STAGE
    probes = [node for flop in flops for node in converter.flop_halves[flop]]
    after = lock_point(gain)
    by_flop, middles, problems = {flop: [] for flop in flops}, {}, {}
    guesses = {flop: thresholds[flop] for flop in flops}
    for attempt in range(BOUNDARY_ROUNDS):
        wanted = [flop for flop in flops if flop not in middles and flop not in problems]
        if not wanted:
            break
        planned = [(flop, dt) for flop in wanted
                   for dt in (guesses[flop] - DNL_OFFSET * design_lsb, guesses[flop] + DNL_OFFSET * design_lsb)]
        found = converter.convert([(dt, False, gain) for _, dt in planned], after, probes)
        for (flop, _), result in zip(planned, found):
            by_flop[flop].append(result)
        for flop in wanted:
            pair = by_flop[flop][-2:]
            try:
                estimate = boundary_threshold(converter, label, flop, pair, "half-LSB")
            except BenchError as error:
                problems[flop] = str(error)
                continue
            guesses[flop] = next_guess(estimate, [(result.dt, result.n) for result in pair], flop, design_lsb)
            if nominal or straddles([(result.dt, result.n) for result in by_flop[flop]]):
                middles[flop] = guesses[flop]
    for flop in flops:
        if flop not in middles and flop not in problems:
            problems[flop] = f"no two conversions half an LSB apart straddle it after {BOUNDARY_ROUNDS} pairs"

    # JUMP CONVERSIONS
    # The nominal converts single inputs around each threshold, the estimate
    # first, until a conversion on each side lies within 0.05 ps of the other.
    jump_results, jump_problems = {}, dict(problems)
    if nominal:
        searched = {flop: [] for flop in middles}
        for attempt in range(JUMP_ROUNDS):
            planned = []
            for flop in middles:
                if flop in jump_results or flop in jump_problems:
                    continue
                readings = [(result.dt, result.n) for result in by_flop[flop]]
                if len(searched[flop]) >= 2 and len(searched[flop]) % 2 == 0:
                    # the search's last two conversions, JUMP_OFFSET apart unless it halved the
                    # bracket, are close enough for the latch to be linear between them
                    try:
                        middles[flop] = boundary_threshold(converter, label, flop, by_flop[flop][-2:], "jump")
                    except BenchError:
                        pass
                dt = next_jump_input(readings, flop, middles[flop], design_lsb, searched[flop])
                if dt is None:
                    low, high = jump_bracket([(result.dt, result.n, index) for index, result
                                              in enumerate(by_flop[flop])], flop)
                    jump_results[flop] = [by_flop[flop][low[2]], by_flop[flop][high[2]]]
                    middles[flop] = 0.5 * (low[0] + high[0])
                else:
                    planned.append((flop, dt))
            if not planned:
                break
            found = converter.convert([(dt, False, gain) for _, dt in planned], after, probes)
            for (flop, dt), result in zip(planned, found):
                by_flop[flop].append(result)
                searched[flop].append((dt, result.n))
        for flop in middles:
            if flop not in jump_results and flop not in jump_problems:
                readings = [(result.dt, result.n) for result in by_flop[flop]]
                if next_jump_input(readings, flop, middles[flop], design_lsb, searched[flop]) is None:
                    low, high = jump_bracket([(result.dt, result.n, index) for index, result
                                              in enumerate(by_flop[flop])], flop)
                    jump_results[flop] = [by_flop[flop][low[2]], by_flop[flop][high[2]]]
                    middles[flop] = 0.5 * (low[0] + high[0])
                else:
                    jump_problems[flop] = (f"no conversions within {JUMP_OFFSET * 1e12:.2f} ps either side of it "
                                           f"after {JUMP_ROUNDS} single conversions")
        located["thresholds"].update({flop: middles[flop] for flop in jump_results})
        located["done"].set()

    # FINE STEP FROM THE CAL PAIRS
    stages = line_stages(converter.history)
    say(f"{label}: line stages t0 to t{len(stages)} " + " ".join(f"{value * 1e12:.3f}" for value in stages) + " ps")
    say(f"{label}: stage spread {100 * stage_spread(stages):.2f} % of the mean over t1 to t{len(stages)}")
    if nominal:
        say(f"tap_stage_spread_pct = {100 * stage_spread(stages):.3f}")
    _, (fine_aperture, fine_bracket) = converter.apertures()
    say(f"{label}: fine aperture {fine_aperture * 1e12:+.3f} ps from codes "
          f"({fine_bracket[0] * 1e12:+.3f} to {fine_bracket[1] * 1e12:+.3f} ps)")
    for code, (cal, used) in sorted(decks.items()):
        for index, pair in enumerate(TRIM_PAIRS):
            one, zero = cal[2 * index], cal[2 * index + 1]
            state = "used" if index in used else "rejected"
            say(f"{label}: gain code {code}, cal pair {pair[0]}/{pair[1]} {state}: "
                  f"one stage {one.n}/{one.m} at {converter.position(one, fine_aperture):+.3f}, "
                  f"zero stage {zero.n}/{zero.m} at {converter.position(zero, fine_aperture):+.3f}, "
                  f"residues {one.residue * 1e12:.3f} and {zero.residue * 1e12:.3f} ps")
    cal, used = decks[gain]
    spans = pair_stages(stages)
    positions = [line_position(result.fine_taps, result.fine_clock, fine_aperture) for result in cal]
    every = fine_steps_a_stage(positions, range(len(TRIM_PAIRS)))
    every_step = float(np.mean(spans)) / every
    say(f"{label}: {every:.3f} fine steps a stage at gain code {gain} over every pair, rejected ones "
          f"included, over their stages of {np.mean(spans) * 1e12:.4f} ps on average, "
          f"{every_step * 1e12:.4f} ps a step")
    step = None
    clipped = clipped_pairs([(result.n, result.m) for result in cal], converter.top)
    inside = [index for index in used if index not in clipped]
    if chosen is not None and inside:
        steps = fine_steps_a_stage(positions, inside)
        step = float(np.mean([spans[index] for index in inside])) / steps
        say(f"{label}: {steps:.3f} fine steps a stage over the {len(inside)} pairs used inside the range, "
              f"fine step {step * 1e12:.4f} ps")
        say(f"{label}_gain = {steps:.3f}")
    elif chosen is not None:
        say(f"{label}: every pair kept at gain code {gain} has its one-stage reading at the top, so no fine step")

    # BOUNDARY FIGURES
    dnl, jumps, missed, missed_jump = [], [], [], []
    for flop in flops:
        name = f"{flop}|{flop + 1}"
        for result in sorted(by_flop[flop], key=lambda result: result.dt):
            print_conversion(label, f"boundary {name}", result, converter.position(result, fine_aperture))
        if nominal:
            near = jump_results.get(flop, [])
            say(f"{label}: boundary {name} codes within {JUMP_OFFSET * 1e12:.2f} ps either side: "
                  + ", ".join(f"{result.dt * 1e12:+.3f} ps reads {result.code}" for result in near))
            if near:
                jumps.append(largest_jump([(result.dt, result.code) for result in near]))
            else:
                missed_jump.append(name)
                say(f"{label}: boundary {name}, {jump_problems.get(flop)}, so the jump there is not measured")
        if flop in problems:
            missed.append(name)
            say(f"{label}: boundary {name}, {problems[flop]}, so it has no DNL")
            continue
        values = boundary_readings_dnl([(result.dt, result.n, result.code,
                                         line_position(result.fine_taps, result.fine_clock, fine_aperture))
                                        for result in by_flop[flop]], middles[flop], step or every_step,
                                       converter.top)
        if step is None:
            say(f"{label}: boundary {name} at {middles[flop] * 1e12:+.3f} ps, DNL with the fine step "
                  "over every pair, not a figure: " + " ".join(lsb_text(value) for value in values))
            continue
        dnl.append(largest_magnitude(values))
        say(f"{label}: boundary {name} at {middles[flop] * 1e12:+.3f} ps, DNL "
              + " ".join(lsb_text(value) for value in values))
    summary = [f"trim code {chosen}", "fine step " + (f"{step * 1e12:.4f} ps" if step else "none"),
               "boundary DNL " + (f"{max(dnl):.3f} LSB" if dnl and not missed and step else "none")]
    if nominal:
        summary.append("boundary jump " + (f"{max(jumps)} LSB" if jumps and not missed_jump else "not measured"))
    say(f"{label}: " + ", ".join(summary))
    used_cpu = spicerun.cpu_seconds(converter.folder)
    say(f"{label}: {converter.conversions} conversions and {converter.settle_decks} "
          f"settle decks, {converter.points} time points, {used_cpu / 60:.2f} CPU minutes, "
          f"largest change of a saved node over its last {SAVED_SPAN * 1e12:.0f} ps "
          f"{converter.settle_change * 1e3:.2f} mV")
    sys.stdout.flush()
    return {"step": step, "dnl": None if missed or step is None else max(dnl),
            "jump": max(jumps) if nominal and not missed_jump else None}


# BISECTION

def bisect_trim(converter, transfer, label):
    """Reads gain codes from 8 towards the pair that brackets 8 steps and keeps the nearer.

    Each deck also bisects the coarse boundaries once, since the coarse
    decision does not depend on the gain code or cal.
    """
    inputs = trim_inputs(transfer.stage, transfer.zero_code)
    readings, gain = {}, NOMINAL_GAIN
    while gain is not None:
        conversions = [(dt, True, gain) for dt in inputs]
        conversions += [(dt, False, gain) for dt in transfer.boundary_probes()]
        codes = converter.codes(conversions, lock_point(gain))
        transfer.add(conversions, codes)
        readings[gain] = trim_reading(codes[:len(inputs)])
        say(f"{label}: gain code {gain} reads {readings[gain]:.2f} fine steps a stage")
        sys.stdout.flush()
        gain = next_trim_code(readings)
    gain = chosen_trim_code(readings)
    transfer.gain, transfer.lsb = gain, transfer.stage / readings[gain]
    return gain


def search(converter, transfer):
    """Bisection rounds, one deck each, until every edge is within RESOLUTION LSB."""
    for _ in range(SEARCH_ROUNDS):
        probes = transfer.transfer_probes()
        if not probes:
            return transfer.figures()
        conversions = [(dt, False, transfer.gain) for dt in probes]
        transfer.add(conversions, converter.codes(conversions, lock_point(transfer.gain)))
    if transfer.transfer_probes():
        raise BenchError(f"code edges not within {RESOLUTION:g} LSB after {SEARCH_ROUNDS} rounds")
    return transfer.figures()


def bisect_converter(converter, transfer, label, results):
    gain = bisect_trim(converter, transfer, label)
    say(f"{label}_trim_code = {gain}")
    sys.stdout.flush()
    converter_stage, lsb, dnl, found = search(converter, transfer)
    results["step"].append(lsb)
    results["dnl"].append(largest_magnitude(dnl))
    say(f"{label}_gain = {converter_stage / lsb:.3f}")
    say(f"{label}: bisected stage {converter_stage * 1e12:.3f} ps, fine step {lsb * 1e12:.4f} ps, "
          "boundary DNL " + " ".join(f"{value:+.3f}" for value in dnl))
    for threshold, (boundary, start, end, (before, after)) in found.items():
        say(f"{label}: boundary {threshold - 1}|{threshold} at {boundary * 1e12:.3f} ps, "
              f"code {before} from {start * 1e12:.3f} ps, code {after} to {end * 1e12:.3f} ps")


# CHECK OF THE SAVED STATES

CHECK_INPUTS = ((0.0, False, NOMINAL_GAIN), (-3e-12, False, NOMINAL_GAIN), (3e-12, False, NOMINAL_GAIN),
                (20e-12, True, NOMINAL_GAIN))


def check_saved_states(header, netlist):
    """The same conversions in one running deck and each from the saved state after
    the one before it; prints the largest difference of their crossing times."""
    converter = Converter(header, netlist, None, spicerun.run_folder("check"))
    names = converter.timed_nodes()
    bits = converter.coarse_bits + converter.fine_bits
    text, edge_times = running_deck_text(header, netlist, converter.flat, converter.ports, CHECK_INPUTS,
                                         "running.txt", converter.vdd, names)
    converter.run(text, "running")
    data = spicerun.read_wrdata(converter.folder / "running.txt", bits + names)
    worst = {"residue": 0.0, "amplified": 0.0, "taps": 0.0}
    differing = 0
    for index in range(1, len(CHECK_INPUTS)):
        start, stop = edge_times[index]
        code = converter.read_code(data, max(start, stop) + VALID_AFTER, "running")
        running = timed_conversion(CHECK_INPUTS[index], code, crossing_times(
            data["time"], {node: data[node] for node in names}, converter.vdd / 2, min(start, stop),
            max(start, stop) + VALID_AFTER), (start, stop), converter.nodes)
        saved, = converter.convert([CHECK_INPUTS[index]], CHECK_INPUTS[index - 1])
        differences = {
            "residue": abs(saved.residue - running.residue),
            "amplified": abs(saved.amplified - running.amplified),
            "taps": max(abs((a - saved.start) - (b - running.start)) for a, b in
                        zip(saved.coarse_taps + saved.residue_edges, running.coarse_taps + running.residue_edges)),
        }
        for key, value in differences.items():
            worst[key] = max(worst[key], value)
        differing += (saved.n, saved.m) != code
        say(f"check {CHECK_INPUTS[index]}: saved state reads {saved.n}/{saved.m}, running deck {code[0]}/{code[1]}; residue "
              f"{saved.residue * 1e12:.4f} against {running.residue * 1e12:.4f} ps, amplified "
              f"{saved.amplified * 1e12:.4f} against {running.amplified * 1e12:.4f} ps, taps and residue "
              f"edges within {differences['taps'] * 1e15:.1f} fs")
    for key, value in worst.items():
        say(f"saved_state_{key}_difference_fs = {value * 1e15:.2f}")
    say(f"saved_state_codes_differing = {differing}")
    say(f"largest change of a saved node over its last {SAVED_SPAN * 1e12:.0f} ps "
          f"{converter.settle_change * 1e3:.3f} mV")
    # BRANCH HISTORY
    # The bench converts every input after the lock point's branch (G5); the
    # last check input, a cal conversion, is also converted after its own.
    last = CHECK_INPUTS[-1]
    (first,), (repeat,) = converter.convert([last], lock_point(NOMINAL_GAIN)), converter.convert([last], last)
    say(f"residue at {last[0] * 1e12:+.3f} ps (cal) {first.residue * 1e12:.3f} ps after the lock point's "
        f"branch, {repeat.residue * 1e12:.3f} ps after its own")
    say(f"branch_history_residue_difference_fs = {(repeat.residue - first.residue) * 1e15:+.1f}")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=CI_SEEDS, help="mismatch seeds after the nominal")
    parser.add_argument("--short", action="store_true", help="the CI run, with CI_SEEDS seeds")
    # one converter's bisection costs about 1.5 CPU hours at typical; kept to check the crossing-time method
    parser.add_argument("--bisect", action="store_true", help="trim and bisect the code edges instead")
    parser.add_argument("--jobs", type=int, default=1, help="decks simulated at once")
    parser.add_argument("--check", action="store_true",
                        help="compare conversions from saved states with the same ones in one running deck")
    arguments = parser.parse_args()
    count = CI_SEEDS if arguments.short else arguments.seeds
    if not 0 <= count <= len(SEEDS) or (arguments.short and arguments.seeds != CI_SEEDS):
        raise BenchError(f"--seeds takes 0 to {len(SEEDS)}, and --short runs {CI_SEEDS}")
    if arguments.jobs < 1:
        raise BenchError("--jobs takes 1 or more")
    header, netlist = spicerun.corner_files()
    global DECK_SLOTS
    DECK_SLOTS = threading.Semaphore(arguments.jobs)
    if arguments.check:
        check_saved_states(header, netlist)
        return

    # ZERO POINTS AND STAGE
    nominal = Converter(header, netlist, None, spicerun.run_folder("nominal"))
    say(f"converter devices: {nominal.devices}")
    say(f"fine codes 0 to {nominal.top}, coarse codes 0 to {len(nominal.coarse_bits)}")
    zero_results = nominal.convert([(dt, False, NOMINAL_GAIN) for dt in ZERO_POINTS], lock_point(NOMINAL_GAIN))
    codes = [(result.n, result.m) for result in zero_results]
    stage = tap_stage(line_stages(zero_results))
    zero_code = codes[ZERO_POINTS.index(0.0)][0]
    for dt, (n, m) in zip(ZERO_POINTS, codes):
        say(f"zero point {dt * 1e12:+.1f} ps: coarse {n}, fine {m}, code {phase(n, m)}")
    error = zero_point_error(ZERO_POINTS, [phase(*code) for code in codes], stage / FINE_PER_STAGE)
    say(f"line stage from taps {stage * 1e12:.3f} ps, coarse code {zero_code} at zero")
    say(f"zero_points_max_code_error_lsb = {error:.3f}")
    say(f"stage_ps = {stage * 1e12:.4f}")
    sys.stdout.flush()

    if arguments.bisect:
        bisect_main(nominal, header, netlist, stage, zero_code, codes, count, arguments.jobs)
        return

    # TRIM, FINE STEP AND BOUNDARIES
    # Converters run side by side, one ngspice each; each starts from the nominal
    # stage and zero code alone, so its codes do not depend on the number of jobs.
    figures, failures, converters = {}, [], [nominal]
    located = {"done": threading.Event(), "thresholds": {}}

    def converter_run(seed):
        label = "nominal" if seed is None else f"seed_{seed}"
        try:
            converter = nominal if seed is None else Converter(header, netlist, seed, spicerun.run_folder(label))
            converters.append(converter) if seed is not None else None
            figures[label] = measure_converter(converter, label, stage, zero_code, seed is None, located)
        except (BenchError, spicerun.SimulationError) as error:
            if seed is None:
                located["done"].set()
            failures.append(f"{label}: {error}")
            say(f"{label} failed: {error}")
        sys.stdout.flush()

    # the converters share the deck slots, so all of them start at once
    with ThreadPoolExecutor(max_workers=count + 1) as pool:
        list(pool.map(converter_run, (None,) + SEEDS[:count]))

    if "nominal" in figures:
        cal = nominal.history[len(ZERO_POINTS):len(ZERO_POINTS) + 2 * len(TRIM_PAIRS)]
        zero, one = cal_readings([(result.n, result.m) for result in cal])
        say(f"cal_zero_lsb = {zero:.3f}")
        say(f"cal_one_lsb = {one:.3f}")
        say(f"trim_reading_code_{NOMINAL_GAIN} = {one - zero:.3f}")
        if figures["nominal"]["jump"] is None:
            say("boundary_jump_lsb not printed: a boundary's conversions 0.05 ps either side read one coarse code")
        else:
            say(f"boundary_jump_lsb = {figures['nominal']['jump']:.0f}")
    # a figure is printed only when every converter gave it, so a converter that
    # could not be measured fails the row rather than dropping out of it
    if len(figures) == count + 1 and all(values["step"] is not None for values in figures.values()):
        say(f"fine_step_ps = {max(values['step'] for values in figures.values()) * 1e12:.4f}")
    else:
        say("fine_step_ps not printed: a converter has no fine step")
    if len(figures) == count + 1 and all(values["dnl"] is not None for values in figures.values()):
        say(f"boundary_dnl_lsb = {max(values['dnl'] for values in figures.values()):.4f}")
    else:
        say("boundary_dnl_lsb not printed: a converter has no boundary DNL")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    say(f"cpu_seconds_a_conversion = {cpu / max(sum(converter.conversions for converter in converters), 1):.1f}")
    say(f"cpu_minutes = {cpu / 60:.2f}")
    if failures:
        raise BenchError("; ".join(failures))


def bisect_main(nominal, header, netlist, stage, zero_code, codes, count, jobs):
    first = Transfer(stage, zero_code)
    first.add([(dt, False, NOMINAL_GAIN) for dt in ZERO_POINTS], codes)
    results = {"step": [], "dnl": []}
    failures = []

    def converter_run(seed):
        label = "nominal" if seed is None else f"seed_{seed}"
        converter = nominal if seed is None else Converter(header, netlist, seed, spicerun.run_folder(label))
        transfer = first if seed is None else Transfer(stage, zero_code)
        try:
            bisect_converter(converter, transfer, label, results)
        except (BenchError, spicerun.SimulationError) as error:
            failures.append(f"{label}: {error}")
            say(f"{label} failed: {error}")
        used = spicerun.cpu_seconds(converter.folder)
        say(f"{label}: {converter.conversions} conversions in {converter.decks} decks, "
              f"{used / 60:.2f} CPU minutes, {used / max(converter.conversions, 1):.1f} CPU s a conversion")
        sys.stdout.flush()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(converter_run, (None,) + SEEDS[:count]))
    if results["step"]:
        say(f"bisected_fine_step_ps = {max(results['step']) * 1e12:.4f}")
        say(f"bisected_boundary_dnl_lsb = {max(results['dnl']):.4f}")
    say(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
