"""TDC transfer under device mismatch, after gain trim."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from measure import edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

SEEDS = tuple(range(1, 21))
SIGMA_ONE_FIN = 0.015  # V, delvtrand of a one-fin device
PERIOD = 4e-9
EDGE = 12e-12
VALID_AFTER = 1.2e-9  # result read this long after the later edge
FINE_PER_STAGE = 8
ZERO_OFFSET = 52  # phase = 8 n + m - 52
GAIN_PORTS = {6: "0000", 7: "0001", 8: "0011", 9: "0111", 10: "1111"}  # g3..g0 at the block
TRIM_PAIRS = ((3, 4), (5, 6), (7, 8), (9, 10))  # odd n gives one stage, even n zero
SEARCH_RESOLUTION = 0.1e-12
BOUNDARY_CODES = 2  # codes either side of a coarse boundary that are resolved
HIGH = PERIOD / 2  # start and stop stay high this long
RISE_WINDOW = 0.8e-9  # 1 ps steps from each rising start edge to this after the later edge
FALL_WINDOW = 0.6e-9  # and likewise around the falling edges
RAMP = 200e-12
COARSE_BITS = 12
FINE_BITS = 10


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


def flatten(cells, cell, nets, prefix, elements, keep=()):
    """Devices and capacitors of cell with every net and name made global.

    Instances of the cells in keep stay hierarchical and get no mismatch.
    """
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
            if pins[-1].lower() in keep:
                elements.append(("x", name, [net(pin) for pin in pins[:-1]], pins[-1].lower(), []))
            else:
                flatten(cells, pins[-1].lower(), [net(pin) for pin in pins[:-1]], f"{name}.", elements, keep)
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


def mismatch_tdc(cells, seed, keep=()):
    """tdc flattened into one subcircuit, each device with its own delvtrand.

    ngspice evaluates agauss once per expanded instance but draws it from
    the header's fixed seed, so the values are drawn here instead, in
    netlist order, from a generator seeded per bench seed. Seed None gives
    the design without mismatch.
    """
    ports = cells["tdc"]["ports"]
    elements = flatten(cells, "tdc", ports, "", [], keep)
    rng = np.random.default_rng(seed) if seed is not None else None
    lines = [f".subckt tdc_mismatch {' '.join(ports)}"]
    shifts = []
    for kind, name, pins, model, parameters in elements:
        if kind == "n":
            words = ["n" + name.replace(".", "_"), *pins, model, *parameters]
            if rng is not None:
                shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins(parameters)))
                shifts.append(shift)
                words.append(f"delvtrand={shift:.6e}")
            lines.append(" ".join(words))
        elif kind == "x":
            lines.append(" ".join(["x" + name.replace(".", "_"), *pins, model]))
        else:
            lines.append(" ".join(["c" + name.replace(".", "_"), *pins, *model]))
    lines.append(".ends")
    return "\n".join(lines) + "\n", np.array(shifts)


# DECK

def pwl(points):
    chunks = []
    for index in range(0, len(points), 8):
        chunk = " ".join(f"{time:.9e} {value:.6g}" for time, value in points[index:index + 8])
        chunks.append(("+ " if index else "") + chunk)
    return "\n".join(chunks)


def edge_points(times, width, level):
    """A pulse of the given width at each time, with EDGE transitions."""
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + EDGE, level), (time + width, level), (time + width + EDGE, 0.0)]
    return points


def level_points(changes, first):
    """Piecewise-constant levels that move with EDGE ramps at the given times."""
    points = [(0.0, first)]
    current = first
    for time, value in changes:
        if value != current:
            points += [(time, current), (time + EDGE, value)]
            current = value
    return points


def grid_points(windows):
    """Corners every picosecond inside each window, which cap the time step there."""
    points = [(0.0, 0.0)]
    last = 0
    for begin, end in windows:
        for tick in range(int(round(begin * 1e12)), int(round(end * 1e12))):
            if tick > last:
                points.append((tick * 1e-12, 1e-3 * (tick % 2)))
                last = tick
    return points


def deck_text(header, support, flat, conversions, data_name, vdd, probes=()):
    """Conversions are (dt, cal, gain) with dt = stop minus start."""
    first = 1.0e-9
    starts = [first + index * PERIOD for index in range(len(conversions))]
    stops = [start + dt for start, (dt, _, _) in zip(starts, conversions)]
    settle = [start + max(dt, 0.0) for start, (dt, _, _) in zip(starts, conversions)]
    end = starts[-1] + PERIOD

    # cal and gain bits pass the logic's inverter, so the sources carry the complement
    change = [start - 0.4 * PERIOD for start in starts]
    cal_changes = [(time, 0.0 if cal else vdd) for time, (_, cal, _) in zip(change, conversions)]
    sources = {"cal": level_points(cal_changes, cal_changes[0][1])}
    for bit in range(4):
        values = [0.0 if GAIN_PORTS[gain][3 - bit] == "1" else vdd for _, _, gain in conversions]
        sources[f"g{bit}"] = level_points(list(zip(change, values)), values[0])
    windows = [(0.0, first - 20e-12)]
    for start, later in zip(starts, settle):
        windows += [(start - 20e-12, later + RISE_WINDOW),
                    (start + HIGH - 20e-12, later + HIGH + FALL_WINDOW)]

    coarse = [f"qc{k}" for k in range(COARSE_BITS - 1, -1, -1)]
    fine = [f"qf{k}" for k in range(FINE_BITS - 1, -1, -1)]
    # the supply ramps up from zero, because the operating point with the supply on does
    # not converge (latches, domino nodes and floating stack nodes)
    lines = ["* tdc transfer", f".include {header}", support, flat, ".options rshunt=1e11",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})"]

    lines += ["", "* START AND STOP DRIVERS"]
    for name, times in (("start", starts), ("stop", stops)):
        lines += [
            f"V{name} {name}_src 0 pwl(\n+ " + pwl(edge_points(times, HIGH, vdd)) + " )",
            f"Nd{name}1p {name}_mid {name}_src vdd vdd pmos_rvt nfin=2",
            f"Nd{name}1n {name}_mid {name}_src 0 0 nmos_rvt nfin=2",
            f"Nd{name}2p {name} {name}_mid vdd vdd pmos_rvt nfin=2",
            f"Nd{name}2n {name} {name}_mid 0 0 nmos_rvt nfin=2",
            f"Cw{name}_mid {name}_mid 0 {{cwire*cspread}}",
            f"Cw{name} {name} 0 {{cwire*cspread}}",
        ]

    lines += ["", "* LOGIC BITS"]
    for name, points in sources.items():
        lines += [f"V{name} {name}_logic 0 pwl(\n+ " + pwl(points) + " )",
                  f"X{name} vdd 0 {name}_logic {name} code_inv"]

    lines += ["", "* TDC AND OUTPUT LOADS"]
    lines.append(f"Xtdc vdd 0 start stop cal g3 g2 g1 g0 {' '.join(coarse + fine)} tdc_mismatch")
    lines += [f"Xload_{name} vdd 0 {name} {name}_in code_inv" for name in coarse + fine]

    lines += ["", "* STEP LIMIT", "Vgrid grid 0 pwl(\n+ " + pwl(grid_points(windows)) + " )",
              "Rgrid grid 0 1k"]
    outputs = " ".join(f"v({name})" for name in coarse + fine + list(probes))
    # outside the windows nothing switches, and steps of a few picoseconds while a wave
    # runs down the lines lose convergence
    lines += ["", f".tran 1p {end:.6e} 0 20p", ".control", "run", "rusage traniter tranpoints",
              f"wrdata {data_name} {outputs}", "echo deck done", ".endc", ".end"]
    return "\n".join(lines) + "\n", settle


# CONVERSIONS

class Converter:
    def __init__(self, header, netlist_text, seed, folder):
        cells = subcircuits(netlist_text + "\n" + (ROOT / "circuits" / "tdc.sp").read_text())
        for needed in ("tdc", "tdc_coarse", "tdc_fine", "tda", "sa_flop", "code_inv"):
            if needed not in cells:
                raise BenchError(f"subcircuit {needed} is missing from the netlist")
        self.flat, self.shifts = mismatch_tdc(cells, seed)
        self.support = code_inv_text(netlist_text)
        self.header = header
        self.vdd = spicerun.supply_voltage(header)
        self.folder = folder
        self.runs = 0
        self.conversions = 0

    def codes(self, conversions, probes=()):
        """(n, m) for each conversion, read VALID_AFTER after its later edge."""
        if not conversions:
            return []
        name = f"run{self.runs:03d}"
        self.runs += 1
        data_name = f"{name}.txt"
        # one leading conversion sets the flop latches, so the first real one has a history
        warm = [(conversions[0][0], conversions[0][1], conversions[0][2])]
        text, settle = deck_text(self.header, self.support, self.flat, warm + list(conversions),
                                 data_name, self.vdd, probes)
        spicerun.run(text, self.folder, name)
        names = [f"qc{k}" for k in range(COARSE_BITS)] + [f"qf{k}" for k in range(FINE_BITS)]
        data = spicerun.read_wrdata(Path(self.folder) / data_name, names + list(probes))
        self.last = (data, settle)
        results = []
        for later in settle[1:]:
            when = later + VALID_AFTER
            if when > data["time"][-1]:
                raise BenchError(f"{name} ended before {when:g} s")
            bits = {}
            for bit_name in names:
                value = np.interp(when, data["time"], data[bit_name])
                if 0.2 * self.vdd < value < 0.8 * self.vdd:
                    raise BenchError(f"{name}: {bit_name} at {value:.3f} V when read at {when:g} s")
                bits[bit_name] = value > self.vdd / 2
            coarse = [bits[f"qc{k}"] for k in range(COARSE_BITS)]
            fine = [bits[f"qf{k}"] for k in range(FINE_BITS)]
            results.append((thermometer(coarse), thermometer(fine)))
        self.conversions += len(conversions)
        return results


def thermometer(bits):
    """Ones count, which reads a thermometer with one bubble as its nearest code."""
    return int(sum(bits))


def code_inv_text(netlist_text):
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = [word.lower() for word in line.split()]
        if words[:2] == [".subckt", "code_inv"]:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].startswith(".ends"):
                break
    if not lines:
        raise BenchError("code_inv is missing from the netlist")
    return "\n".join(lines) + "\n"


def phase(n, m):
    return FINE_PER_STAGE * n + m - ZERO_OFFSET


# GAIN TRIM

def trim_conversions(stage, gain):
    """Mid-stage inputs for each tap pair, so the coarse decision is never marginal."""
    return [((n - 6) * stage, True, gain) for pair in TRIM_PAIRS for n in pair]


def trim_reading(converter, stage, gain):
    """Fine steps in one coarse stage: one-stage minus zero-stage residue, averaged over the pairs."""
    conversions = trim_conversions(stage, gain)
    codes = converter.codes(conversions)
    expected = [n for pair in TRIM_PAIRS for n in pair]
    total = 0
    for want, (n, m) in zip(expected, codes):
        if n != want:
            raise BenchError(f"trim conversion for tap pair at n = {want} read n = {n}")
        total += m if want % 2 else -m
    return total / len(TRIM_PAIRS)


def gain_trim(converter, stage):
    """Reads the nominal code, walks to the pair that brackets 8 steps and keeps the nearer."""
    readings = {8: trim_reading(converter, stage, 8)}
    step = 1 if readings[8] < FINE_PER_STAGE else -1
    code = 8
    while 6 <= code + step <= 10:
        previous = readings[code]
        code += step
        readings[code] = trim_reading(converter, stage, code)
        if (previous - FINE_PER_STAGE) * (readings[code] - FINE_PER_STAGE) <= 0:
            break
    chosen = min(readings, key=lambda key: (abs(readings[key] - FINE_PER_STAGE), key))
    return chosen, readings


# TRANSFER

def search(converter, gain, ranges, stage):
    """Codes on a one-step grid over each range, refined by bisection near coarse boundaries."""
    step = stage / FINE_PER_STAGE
    grid = np.concatenate([np.arange(low, high + step / 2, step) for low, high in ranges])
    points = dict(zip(grid, converter.codes([(dt, False, gain) for dt in grid])))
    for _ in range(12):
        keys = sorted(points)
        coarse = [(keys[index], keys[index + 1]) for index in range(len(keys) - 1)
                  if points[keys[index]][0] != points[keys[index + 1]][0]]
        probes = []
        for low, high in zip(keys, keys[1:]):
            near = any(low >= begin - BOUNDARY_CODES * step and high <= end + BOUNDARY_CODES * step
                       for begin, end in coarse)
            if near and phase(*points[low]) != phase(*points[high]) and high - low > SEARCH_RESOLUTION:
                probes.append(0.5 * (low + high))
        if not probes:
            return points
        points.update(zip(probes, converter.codes([(dt, False, gain) for dt in probes])))
    raise BenchError("bisection did not reach its resolution in 12 rounds")


def transfer_figures(points, ranges):
    """Fine step of every whole coarse stage and the DNL of the codes at each coarse boundary."""
    keys = np.array(sorted(points))
    codes = np.array([phase(*points[key]) for key in keys])
    coarse = np.array([points[key][0] for key in keys])
    steps, dnl = [], []
    for low, high in ranges:
        inside = (keys >= low - 1e-15) & (keys <= high + 1e-15)
        times, code, stage_code = keys[inside], codes[inside], coarse[inside]
        changes = [index for index in range(len(times) - 1) if code[index] != code[index + 1]]
        edge = {index: 0.5 * (times[index] + times[index + 1]) for index in changes}
        resolved = {index for index in changes
                    if times[index + 1] - times[index] <= SEARCH_RESOLUTION * 1.001}
        bounds = [index for index in range(len(times) - 1) if stage_code[index] != stage_code[index + 1]]
        regions = []
        for first, last in zip(bounds, bounds[1:]):
            fine = [index for index in changes if first < index < last]
            if len(fine) < 2 or fine[0] not in resolved or fine[-1] not in resolved:
                raise BenchError(f"coarse stage {stage_code[first + 1]} has unresolved end transitions")
            count = code[fine[-1]] - code[fine[0]]
            if count < 1:
                raise BenchError(f"coarse stage {stage_code[first + 1]} spans no fine step")
            lsb = (edge[fine[-1]] - edge[fine[0]]) / count
            regions.append(lsb)
            steps.append(lsb)
        if not regions:
            raise BenchError(f"no whole coarse stage inside {low:g} to {high:g} s")
        lsb = float(np.mean(regions))
        margin = BOUNDARY_CODES * lsb
        for index in bounds:
            if times[index] - times[0] < margin or times[-1] - times[index + 1] < margin:
                continue
            for value in {code[index], code[index + 1]}:
                runs = []
                for start in range(len(times)):
                    if code[start] == value and (start == 0 or code[start - 1] != value):
                        stop = start
                        while stop + 1 < len(times) and code[stop + 1] == value:
                            stop += 1
                        if start == 0 or stop == len(times) - 1:
                            raise BenchError(f"code {value} at a coarse boundary runs off the sweep")
                        if start - 1 not in resolved or stop not in resolved:
                            raise BenchError(f"code {value} at a coarse boundary is not resolved")
                        runs.append(edge[stop] - edge[start - 1])
                dnl.append(sum(runs) / lsb - 1)
    return steps, dnl


# MAIN

def stage_estimate(converter, gain):
    """Coarse stage from the start line's taps 1 and 13 in one conversion at zero input."""
    taps = ("xtdc.xcoarse.t1", "xtdc.xcoarse.t13")
    converter.codes([(0.0, False, gain)], taps)
    data, settle = converter.last
    begin = settle[-1]
    crossings = []
    for tap in taps:
        found = edges(data["time"], data[tap], converter.vdd / 2, "rise")
        found = found[(found > begin) & (found < begin + PERIOD / 2)]
        if found.size == 0:
            raise BenchError(f"{tap} has no rising edge in the stage conversion")
        crossings.append(found[0])
    return (crossings[1] - crossings[0]) / 12


def short_run(header, netlist_text):
    """Nominal stage and three conversions around zero, all that fits a CI run.

    One conversion of the whole converter costs about five CPU minutes, so
    trim and the mismatch transfer (about 130 conversions a seed) are left to
    the full run and give no figure here.
    """
    nominal = Converter(header, netlist_text, None, spicerun.run_folder("nominal"))
    stage = stage_estimate(nominal, 8)
    lsb = stage / 8
    zero = [-3.0e-12, 0.0, 3.0e-12]
    codes = nominal.codes([(dt, False, 8) for dt in zero])
    for dt, (n, m) in zip(zero, codes):
        print(f"input {dt * 1e12:+.1f} ps: coarse {n}, fine {m}, phase {phase(n, m)} LSB")
    error = max(abs(phase(n, m) + 0.5 - dt / lsb) - 0.5 for dt, (n, m) in zip(zero, codes))
    print(f"stage_ps = {stage * 1e12:.4f}")
    print(f"zero_points_max_code_error_lsb = {max(error, 0.0):.3f}")
    print("short run: untrimmed gain code 8, no mismatch; trim, transfer, fine step and boundary DNL not run")


def main():
    header, netlist = spicerun.corner_files()
    netlist_text = netlist.read_text()
    if "--short" in sys.argv[1:]:
        short_run(header, netlist_text)
        return
    seeds = SEEDS[:int(os.environ.get("TDC_SEEDS", len(SEEDS)))]

    # NOMINAL DESIGN
    nominal = Converter(header, netlist_text, None, spicerun.run_folder("nominal"))
    stage = stage_estimate(nominal, 8)
    gain, readings = gain_trim(nominal, stage)
    print(f"nominal: stage {stage * 1e12:.2f} ps, gain code {gain}, fine steps per stage "
          + ", ".join(f"{key}: {value:.2f}" for key, value in sorted(readings.items())))
    zero = np.arange(-3.0e-12, 3.0e-12 + 1e-15, 0.25e-12)
    lsb = stage / readings[gain]
    codes = nominal.codes([(dt, False, gain) for dt in zero])
    error = max(abs(phase(n, m) + 0.5 - dt / lsb) - 0.5 for dt, (n, m) in zip(zero, codes))
    print(f"zero_sweep_max_code_error_lsb = {max(error, 0.0):.3f}")
    sys.stdout.flush()

    # MISMATCH SEEDS
    worst_step, worst_dnl = 0.0, 0.0
    for seed in seeds:
        converter = Converter(header, netlist_text, seed, spicerun.run_folder(f"seed{seed:02d}"))
        gain, readings = gain_trim(converter, stage)
        ranges = [(-stage, stage), (1.4 * stage, 3.6 * stage)]
        steps, dnl = transfer_figures(search(converter, gain, ranges, stage), ranges)
        worst_step = max(worst_step, max(steps))
        worst_dnl = max(worst_dnl, max(abs(value) for value in dnl))
        print(f"seed {seed}: gain code {gain}, gain {readings[gain]:.2f} fine steps per stage, "
              f"fine step {max(steps) * 1e12:.3f} ps, boundary DNL {max(abs(v) for v in dnl):.3f} LSB, "
              f"{converter.conversions} conversions")
        sys.stdout.flush()
    print(f"fine_step_ps = {worst_step * 1e12:.4f}")
    print(f"boundary_dnl_lsb = {worst_dnl:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice CPU {used / 60:.1f} min for {len(seeds)} seeds")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
