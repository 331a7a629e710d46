#!/usr/bin/env python3
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from measure import edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DRIVERS = Path(__file__).resolve().parent / "tdc_drivers.sp"

SEEDS = tuple(range(1, 21))
CI_SEEDS = 1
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
CHGTOL = 1e-17
TRTOL = 1

FINE_PER_STAGE = 8
ZERO_OFFSET = 52  # phase = 8 n + m - 52
COARSE_BITS = 12
FINE_BITS = 10
NOMINAL_GAIN = 8
GAIN_WORDS = {6: "0000", 7: "0001", 8: "0011", 9: "0111", 10: "1111"}  # g3..g0
TRIM_PAIRS = ((3, 4), (5, 6), (7, 8), (9, 10))  # odd n gives one stage, even n zero
ZERO_POINTS = (-3e-12, 0.0, 3e-12)
MID_BOUNDARY = 3  # above the stage that holds zero, so about +2.5 stages
RESOLUTION = 1 / 8  # LSB, width of a code edge's final bracket
SIDE_WINDOW = 4  # LSB either side of a coarse boundary searched for its neighbour edges
SEARCH_ROUNDS = 7  # a grid round, three halvings to RESOLUTION and three to spare
STAGE_TAPS = ("xtdc.xcoarse.t1", "xtdc.xcoarse.t13")
STAGE_TAP_SPAN = 12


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


# DECK

def pwl(points):
    chunks = []
    for index in range(0, len(points), 8):
        chunk = " ".join(f"{time:.9e} {value:.6g}" for time, value in points[index:index + 8])
        chunks.append(("+ " if index else "") + chunk)
    return "\n".join(chunks)


def pulse_points(times, level):
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + EDGE, level), (time + HIGH, level), (time + HIGH + EDGE, 0.0)]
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


def deck_text(header, netlist, flat, conversions, data_name, vdd, probes=()):
    """Conversions are (dt, cal, gain) with dt = stop minus start, one a period."""
    starts = [FIRST + index * PERIOD for index in range(len(conversions))]
    stops = [start + dt for start, (dt, _, _) in zip(starts, conversions)]
    # the deck ends once the last result is read, so its reset is never simulated
    end = max(starts[-1], stops[-1]) + VALID_AFTER + 0.1e-9

    change = [start - 0.4 * PERIOD for start in starts]
    words = [logic_word(calibrate, gain, vdd) for _, calibrate, gain in conversions]
    sources = {name: level_points([(time, word[name]) for time, word in zip(change, words)], words[0][name])
               for name in words[0]}

    coarse = [f"qc{k}" for k in range(COARSE_BITS)]
    fine = [f"qf{k}" for k in range(FINE_BITS)]
    lines = ["* tdc conversions", f".include {header}", f".include {netlist}", flat,
             f".include {DRIVERS}", f".options chgtol={CHGTOL:g} trtol={TRTOL:g} rshunt=1e11"]

    # the operating point with the supply on does not converge (latches and
    # floating stack nodes), so the supply ramps up from zero
    lines += ["", "* SOURCES", "Vdd vdd 0 pwl(\n+ " + pwl(ramp_points(vdd)) + " )"]
    for name, times in (("start", starts), ("stop", stops)):
        lines.append(f"V{name} {name}_src 0 pwl(\n+ " + pwl(pulse_points(times, vdd)) + " )")
    for name, points in sources.items():
        lines.append(f"V{name} {name}_logic 0 pwl(\n+ " + pwl(points) + " )")

    outputs = " ".join(f"v({name})" for name in coarse + fine + list(probes))
    lines += ["", f".tran 1p {end:.6e} 0 {MAX_STEP:.3e}", ".control", "run",
              "rusage traniter tranpoints", f"wrdata {data_name} {outputs}", "echo deck done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", [max(start, stop) for start, stop in zip(starts, stops)]


# CONVERSIONS

def thermometer(bits):
    """Ones count, which reads a thermometer with one bubble as its nearest code."""
    return int(sum(bits))


def phase(n, m):
    return FINE_PER_STAGE * n + m - ZERO_OFFSET


class Converter:
    def __init__(self, header, netlist, seed, folder):
        tdc_text = (ROOT / "circuits" / "tdc.sp").read_text()
        cells = subcircuits(Path(netlist).read_text() + "\n" + tdc_text)
        for needed in ("tdc", "tdc_coarse", "tdc_fine", "tda", "sa_flop", "code_inv"):
            if needed not in cells:
                raise BenchError(f"subcircuit {needed} is missing from the netlist")
        self.flat, self.devices = mismatch_tdc(cells, seed)
        self.header, self.netlist = header, netlist
        self.vdd = spicerun.supply_voltage(header)
        self.folder = Path(folder)
        self.decks = 0
        self.conversions = 0
        self.last = None
        self.warm = None

    def codes(self, conversions, probes=()):
        """(n, m) for each conversion, read VALID_AFTER after its later edge.

        One leading conversion sets the flops' latches, so the first counted one
        sees the same history as every later one.
        """
        if not conversions:
            return []
        name = f"deck{self.decks:02d}"
        self.decks += 1
        data_name = f"{name}.txt"
        warm = [tuple(conversions[0])]
        text, later = deck_text(self.header, self.netlist, self.flat, warm + list(conversions),
                                data_name, self.vdd, probes)
        spicerun.run(text, self.folder, name)
        names = [f"qc{k}" for k in range(COARSE_BITS)] + [f"qf{k}" for k in range(FINE_BITS)]
        data = spicerun.read_wrdata(self.folder / data_name, names + list(probes))
        self.last = (data, later)
        results = []
        for edge in later:
            when = edge + VALID_AFTER
            if when > data["time"][-1]:
                raise BenchError(f"{name} ended before {when:g} s")
            bits = {}
            for bit_name in names:
                value = np.interp(when, data["time"], data[bit_name])
                if 0.2 * self.vdd < value < 0.8 * self.vdd:
                    raise BenchError(f"{name}: {bit_name} at {value:.3f} V when read at {when:g} s")
                bits[bit_name] = value > self.vdd / 2
            results.append((thermometer(bits[f"qc{k}"] for k in range(COARSE_BITS)),
                            thermometer(bits[f"qf{k}"] for k in range(FINE_BITS))))
        self.conversions += len(conversions)
        self.warm = results[0]
        return results[1:]


def tap_stage(data, later, vdd):
    """Coarse stage from two start-line taps in the last conversion of a deck."""
    crossings = []
    for tap in STAGE_TAPS:
        found = edges(data["time"], data[tap], vdd / 2, "rise")
        found = found[(found > later[-1] - HIGH) & (found < later[-1] + HIGH)]
        if found.size == 0:
            raise BenchError(f"{tap} has no rising edge in the last conversion")
        crossings.append(found[0])
    return (crossings[1] - crossings[0]) / STAGE_TAP_SPAN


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


# MAIN

def trim(converter, transfer, label):
    """Reads gain codes from 8 towards the pair that brackets 8 steps and keeps the nearer.

    Each deck also bisects the coarse boundaries once, since the coarse
    decision does not depend on the gain code or cal.
    """
    inputs = trim_inputs(transfer.stage, transfer.zero_code)
    readings, gain = {}, NOMINAL_GAIN
    while gain is not None:
        conversions = [(dt, True, gain) for dt in inputs]
        conversions += [(dt, False, gain) for dt in transfer.boundary_probes()]
        codes = converter.codes(conversions)
        transfer.add(conversions, codes)
        readings[gain] = trim_reading(codes[:len(inputs)])
        print(f"{label}: gain code {gain} reads {readings[gain]:.2f} fine steps a stage")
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
        transfer.add(conversions, converter.codes(conversions))
    if transfer.transfer_probes():
        raise BenchError(f"code edges not within {RESOLUTION:g} LSB after {SEARCH_ROUNDS} rounds")
    return transfer.figures()


def measure_converter(converter, transfer, label, results):
    gain = trim(converter, transfer, label)
    print(f"{label}_trim_code = {gain}")
    sys.stdout.flush()
    converter_stage, lsb, dnl, found = search(converter, transfer)
    results["stage"].append(converter_stage)
    results["step"].append(lsb)
    results["dnl"].append(largest_magnitude(dnl))
    print(f"{label}_gain = {converter_stage / lsb:.3f}")
    print(f"{label}: stage {converter_stage * 1e12:.3f} ps, fine step {lsb * 1e12:.4f} ps, "
          "boundary DNL " + " ".join(f"{value:+.3f}" for value in dnl))
    for threshold, (boundary, start, end, (before, after)) in found.items():
        print(f"{label}: boundary {threshold - 1}|{threshold} at {boundary * 1e12:.3f} ps, "
              f"code {before} from {start * 1e12:.3f} ps, code {after} to {end * 1e12:.3f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=CI_SEEDS, help="mismatch seeds after the nominal")
    # one converter's trim and transfer cost about 1.5 CPU hours at typical, so CI runs --short
    parser.add_argument("--short", action="store_true", help="zero points and stage only")
    parser.add_argument("--jobs", type=int, default=1, help="converters simulated at once")
    arguments = parser.parse_args()
    count = arguments.seeds
    if not 0 <= count <= len(SEEDS):
        raise BenchError(f"--seeds takes 0 to {len(SEEDS)}")
    if arguments.jobs < 1:
        raise BenchError("--jobs takes 1 or more")
    header, netlist = spicerun.corner_files()

    # ZERO POINTS AND STAGE
    nominal = Converter(header, netlist, None, spicerun.run_folder("nominal"))
    print(f"converter devices: {nominal.devices}")
    codes = nominal.codes([(dt, False, NOMINAL_GAIN) for dt in ZERO_POINTS], STAGE_TAPS)
    stage = tap_stage(*nominal.last, nominal.vdd)
    zero_code = codes[ZERO_POINTS.index(0.0)][0]
    for dt, (n, m) in zip(ZERO_POINTS, codes):
        print(f"zero point {dt * 1e12:+.1f} ps: coarse {n}, fine {m}, code {phase(n, m)}")
    error = zero_point_error(ZERO_POINTS, [phase(*code) for code in codes], stage / FINE_PER_STAGE)
    print(f"line stage from taps {stage * 1e12:.3f} ps, coarse code {zero_code} at zero")
    print(f"zero_points_max_code_error_lsb = {error:.3f}")
    sys.stdout.flush()
    if arguments.short:
        print(f"stage_ps = {stage * 1e12:.4f}")

        # CAL READINGS
        inputs = trim_inputs(stage, zero_code)
        codes = nominal.codes([(dt, True, NOMINAL_GAIN) for dt in inputs])
        warm = nominal.warm
        print(f"cal warm-up at {inputs[0] * 1e12:+.2f} ps: coarse {warm[0]}, fine {warm[1]}")
        for index, pair in enumerate(TRIM_PAIRS):
            (one_n, one_m), (zero_n, zero_m) = codes[2 * index:2 * index + 2]
            print(f"cal pair {pair[0]}/{pair[1]}: one stage coarse {one_n} fine {one_m}, "
                  f"zero stage coarse {zero_n} fine {zero_m}")
        zero, one = cal_readings(codes)
        print(f"cal_zero_lsb = {zero:.3f}")
        print(f"cal_one_lsb = {one:.3f}")
        print(f"trim_reading_code_{NOMINAL_GAIN} = {one - zero:.3f}")
        print("short run: nominal devices at gain code 8, trim search and transfer not run")
        print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
        return
    first = Transfer(stage, zero_code)
    zero = [(dt, False, NOMINAL_GAIN) for dt in ZERO_POINTS]
    first.add(zero, codes)

    # TRIM AND TRANSFER
    # Converters run side by side, one ngspice each. Each searches from the
    # zero-point run alone, so its codes do not depend on the number of jobs.
    results = {"stage": [], "step": [], "dnl": []}
    failures = []

    def converter_run(seed):
        label = "nominal" if seed is None else f"seed_{seed}"
        converter = nominal if seed is None else Converter(header, netlist, seed, spicerun.run_folder(label))
        transfer = first if seed is None else Transfer(stage, zero_code)
        try:
            measure_converter(converter, transfer, label, results)
        except (BenchError, spicerun.SimulationError) as error:
            failures.append(f"{label}: {error}")
            print(f"{label} failed: {error}")
        used = spicerun.cpu_seconds(converter.folder)
        print(f"{label}: {converter.conversions} conversions in {converter.decks} decks, "
              f"{used / 60:.2f} CPU minutes, {used / max(converter.conversions, 1):.1f} CPU s a conversion")
        sys.stdout.flush()

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(converter_run, (None,) + SEEDS[:count]))

    if results["stage"]:
        print(f"stage_ps = {max(results['stage']) * 1e12:.4f}")
        print(f"fine_step_ps = {max(results['step']) * 1e12:.4f}")
        print(f"boundary_dnl_lsb = {max(results['dnl']):.4f}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
