#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import pll_deck  # noqa: E402
import spicerun  # noqa: E402

BENCHES = Path(__file__).resolve().parent
RING_DECK = BENCHES / "dco_noise_ring.sp"
DEVICE_DECK = BENCHES / "dco_noise_devices.sp"
BIAS_DECK = BENCHES / "dco_noise_bias.sp"

TARGET = 4e9
JOBS = 2

# KICKS
KICKS = 32
KICK_CHARGE = 1e-15            # at most 26 mrad a kick at typical, linear within 1 %
KICK_WIDTH = 2e-12
KICK_SPACING = 5               # periods between kicks
SETTLE_PERIODS = 1.5           # edges this soon after a kick are not used
START = 3e-9                   # the ring's period settles within 2.5 ns of the start
POINTS_PER_PERIOD = 200

# BIAS POINTS AND GAINS
# The offsets and the dc current are in place from the operating point on,
# so the short runs are timed from the same start as the kicks.
BIAS_POINTS = 16
OFFSET = 10e-3
DC_CURRENT = 5e-6
WINDOW = 3e-9

# NOISE
PER_DECADE = 10
LOW, HIGH = 1e4, 1e8
OFFSET_FREQUENCY = 1e6
STAGES = 3
HOLD = "1e6"                   # henries, see the device deck

RING_NODES = ["ring1", "ring2", "ring3"]
STACK_NODES = [f"{name}{stage}" for stage in (1, 2, 3) for name in ("top", "upper", "lower", "bottom")]
SAVED = ["vbn", "vbp"] + [f"xdco.{node}" for node in RING_NODES + STACK_NODES]


class DeckError(RuntimeError):
    pass


# DECKS

def fill(template, values):
    text = template
    for key, value in values.items():
        if f"@{key}@" not in text:
            raise DeckError(f"deck has no field {key}")
        text = text.replace(f"@{key}@", value)
    left = sorted({word for word in text.split() if word.startswith("@") and word.endswith("@")})
    if left:
        raise DeckError(f"unfilled fields in deck: {', '.join(left)}")
    return text


def port_nets(coarse_code, fine_count):
    """The dco's code ports, c6 to c0 then f47 to f0, tied to the supply or ground."""
    coarse, fine = dco.port_levels(coarse_code, fine_count)
    bits = [coarse[bit] for bit in range(dco.COARSE_BITS - 1, -1, -1)]
    bits += [fine[unit] for unit in range(dco.FINE_UNITS - 1, -1, -1)]
    return " ".join("vdd" if bit else "0" for bit in bits)


def kick_signs(count):
    """Kicks alternate in sign, so the phase moved by earlier kicks stays within about one kick."""
    return np.array([1.0 if index % 2 == 0 else -1.0 for index in range(count)])


def kick_source(times, charges, width=KICK_WIDTH):
    """Triangular current pulses of the given charges, centred on times."""
    if len(times) == 0 or len(times) != len(charges):
        raise DeckError("every kick needs one time and one charge")
    points = [(0.0, 0.0)]
    for centre, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + ")"


def ring_deck(header, netlist, vdd, ports, stop, step, data, kick="dc 0", offset_n=0.0, offset_p=0.0):
    return fill(RING_DECK.read_text(), {
        "HEADER": str(Path(header).resolve()), "NETLIST": str(Path(netlist).resolve()), "VDD": f"{vdd:.6g}",
        "PORTS": ports, "KICK": kick,
        "OFFSET_N": f"dc {offset_n:.6g}", "OFFSET_P": f"dc {offset_p:.6g}",
        "SAVED": " ".join(f"v({node})" for node in SAVED),
        "STOP": f"{stop:.6e}", "STEP": f"{step:.4e}", "DATA": data})


def noise_command(output, source):
    return f"noise v({output}) {source} dec {PER_DECADE} {LOW:g} {HIGH:g} 1"


def device_deck(header, netlist, ports, points):
    """One noise analysis into ring1 for each bias point, a dict of node voltages."""
    stack = []
    for node in STACK_NODES:
        stack += [f"Vhold_{node} hold_{node} 0 dc 0", f"Lhold_{node} hold_{node} xdco.{node} {HOLD}"]
    sweep = []
    for index, point in enumerate(points):
        settings = {"vbn": point["vbn"], "vbp": point["vbp"]}
        settings.update({f"vring{k}": point[f"xdco.ring{k}"] for k in (1, 2, 3)})
        settings.update({f"vhold_{node}": point[f"xdco.{node}"] for node in STACK_NODES})
        sweep += [f"alter @{name}[dc] = {value:.6g}" for name, value in settings.items()]
        # every noise analysis adds a density plot and a total plot
        sweep += [noise_command("sense", "vring3"), f"setplot noise{2 * index + 1}",
                  f"write point{index}.raw"]
    return fill(DEVICE_DECK.read_text(), {
        "HEADER": str(Path(header).resolve()), "NETLIST": str(Path(netlist).resolve()),
        "PORTS": ports, "STACK": "\n".join(stack), "SWEEP": "\n".join(sweep)})


def bias_deck(header, netlist, gain_n, gain_p):
    return fill(BIAS_DECK.read_text(), {
        "HEADER": str(Path(header).resolve()), "NETLIST": str(Path(netlist).resolve()),
        "GAIN_N": f"{gain_n:.6e}", "GAIN_P": f"{gain_p:.6e}",
        "PER_DECADE": str(PER_DECADE), "START": f"{LOW:g}", "STOP": f"{HIGH:g}", "DATA": "bias.raw"})


# NOISE FILES

def read_raw(path):
    """Names and values of an ngspice ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasurementError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if len(names) != count or len(words) != points * (count + 1):
        raise measure.MeasurementError(f"{path} holds {len(words)} values, expected {points * (count + 1)}")
    table = np.array(words, dtype=float).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise measure.MeasurementError(f"{path} has garbled point numbers")
    return names, table[:, 1:]


def noise_parts(path):
    """Frequency, white density and each device's flicker density from a noise raw file.

    The white part of the total is what is left after every flicker generator
    is taken away: channel thermal noise, gate current noise and resistors.
    """
    names, table = read_raw(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in names:
            raise measure.MeasurementError(f"{path} has no vector {name}")
    frequency = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")]
    flicker = {name[len("onoise_"):-len("_1overf")]: table[:, index]
               for index, name in enumerate(names)
               if name.startswith("onoise_") and name.endswith("_1overf")}
    if not flicker:
        raise measure.MeasurementError(f"{path} has no flicker generators; run noise with a summary")
    if not (np.all(np.isfinite(total)) and np.all(total > 0)):
        raise measure.MeasurementError(f"{path}: total noise is not positive")
    white = total - sum(flicker.values())
    return frequency, white, flicker


def require_sparse(log, name):
    """KLU gives wrong .noise results, so a noise deck must have run on the sparse solver."""
    if "Using SPARSE" not in log or "KLU" in log:
        raise spicerun.SimulationError(f"{name} did not run .noise on the sparse solver")


# IMPULSE SENSITIVITY

def kick_times(first, period, count=KICKS, spacing=KICK_SPACING):
    """Kicks spacing periods apart, each a further 1/count of a period later in the cycle."""
    return np.array([first + index * (spacing + 1 / count) * period for index in range(count)])


def phase_jumps(plus, minus, kicks, period, settle=SETTLE_PERIODS):
    """Phase step in rad at each kick of plus, half the difference from the run with opposite kicks.

    plus and minus are the rising edges of the two runs. The edge time
    difference is averaged over the settled edges after each kick, and the
    step at a kick is the change from the average before it. An earlier
    edge is a phase advance, so positive.
    """
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise measure.MeasurementError("no kicks")
    count = min(plus.size, minus.size)
    if count < 2:
        raise measure.MeasurementError("too few edges")
    plus, minus = plus[:count], minus[:count]
    if np.max(np.abs(plus - minus)) > period / 4:
        raise measure.MeasurementError("the two runs' edges do not pair")
    times = 0.5 * (plus + minus)
    difference = plus - minus
    bounds = np.concatenate(([times[0] - 1.0], kicks, [np.inf]))
    levels = []
    for index in range(kicks.size + 1):
        begin = bounds[index] + (settle * period if index > 0 else 0.0)
        end = bounds[index + 1]
        inside = (times > begin) & (times < end)
        if not np.any(inside):
            where = "before the first kick" if index == 0 else f"after kick {index - 1}"
            raise measure.MeasurementError(f"no settled edges {where}")
        levels.append(np.mean(difference[inside]))
    shifts = np.diff(levels) / 2
    return -2 * np.pi * shifts / period


def mean_period(plus, minus, begin):
    """Mean period from begin on, over the average of the two runs, in which the kicks cancel."""
    count = min(plus.size, minus.size)
    edges = 0.5 * (plus[:count] + minus[:count])
    edges = edges[edges >= begin]
    if edges.size < 3:
        raise measure.MeasurementError("too few edges for the period")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def kick_phases(edges, kicks, period):
    """Phase in rad of each kick after the rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for kick in kicks:
        before = edges[edges <= kick]
        if before.size == 0:
            raise measure.MeasurementError(f"no edge before the kick at {kick:g} s")
        phases.append(2 * np.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(phases)


def on_grid(phases, values, points):
    """Periodic linear interpolation of values at phases onto points equal steps over one cycle."""
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    grid = np.arange(points) * 2 * np.pi / points
    return grid, np.interp(grid, phases[order], values[order], period=2 * np.pi)


# PHASE NOISE

def phase_noise(frequency, isf, white, flicker):
    """Ring phase noise S_phi in rad^2/Hz, white and flicker parts.

    isf holds h in rad/C at equally spaced phases, white the summed white
    densities in A^2/Hz at those phases (a row a phase), and flicker each
    device's flicker density likewise. White noise is cyclostationary and
    is weighted by h squared; each device's flicker noise is upconverted by
    the dc part of h times its own modulation.
    """
    frequency = np.asarray(frequency, dtype=float)
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    if white.shape != (isf.size, frequency.size):
        raise measure.MeasurementError("white noise must hold one row a phase and one column a frequency")
    omega = 2 * np.pi * frequency
    white_part = np.mean(isf[:, None] ** 2 * white, axis=0) / omega ** 2
    flicker_part = np.zeros_like(frequency)
    for density in flicker.values():
        density = np.asarray(density, dtype=float)
        if density.shape != white.shape:
            raise measure.MeasurementError("flicker noise must have the white noise's shape")
        flicker_part += np.mean(isf[:, None] * np.sqrt(np.clip(density, 0, None)), axis=0) ** 2 / omega ** 2
    return white_part, flicker_part


def bias_phase_noise(frequency, frequency_noise):
    """S_phi in rad^2/Hz from a frequency noise density in Hz^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(frequency_noise, dtype=float) / frequency ** 2


def dbc(phase_density):
    """Single-sideband L(f) in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


def at(frequency, values, where):
    """Log-log interpolation of a density at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= where <= frequency[-1]:
        raise measure.MeasurementError(f"{where:g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(where), np.log(frequency), np.log(values))))


def corner(frequency, flicker, white):
    """Offset where the flicker-upconverted part meets the white part.

    Outside the sweep it is extrapolated from the nearest end, where the
    ratio of a 1/f^3 part to a 1/f^2 part falls as 1/f.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.log(np.asarray(flicker, dtype=float) / np.asarray(white, dtype=float))
    if not np.all(np.isfinite(ratio)):
        raise measure.MeasurementError("the noise parts must be positive")
    above = ratio > 0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size:
        index = crossings[0]
        x0, x1 = np.log(frequency[index]), np.log(frequency[index + 1])
        y0, y1 = ratio[index], ratio[index + 1]
        return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))
    if np.any(above[1:] & ~above[:-1]):
        raise measure.MeasurementError("the flicker part grows faster with offset than the white part")
    end = -1 if above.all() else 0
    return float(frequency[end] * np.exp(ratio[end]))


# RUNS

def ring_run(header, netlist, vdd, folder, name, ports, stop, step, **sources):
    spicerun.run(ring_deck(header, netlist, vdd, ports, stop, step, f"{name}.data", **sources), folder, name)
    return spicerun.read_wrdata(Path(folder) / f"{name}.data", ["out"] + SAVED)


def rising(wave, vdd):
    return measure.edges(wave["time"], wave["out"], vdd / 2, "rise")


def window_frequency(wave, vdd, begin, end):
    edges = rising(wave, vdd)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} rising edges from {begin:g} to {end:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sample_cycle(wave, edges, start, points):
    """Saved node voltages at points equal steps over the cycle that begins at edge start."""
    period = edges[start + 1] - edges[start]
    times = edges[start] + np.arange(points) * period / points
    return [{node: float(np.interp(time, wave["time"], wave[node])) for node in SAVED} for time in times]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kick-scale", type=float, default=1.0, help="multiplies the kick charge")
    parser.add_argument("--step-scale", type=float, default=1.0, help="multiplies the maximum time step")
    parser.add_argument("--code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="skip the fit and run at this code, for step and linearity checks")
    options = parser.parse_args()

    header, netlist = spicerun.corner_files()
    spicerun.require_cells(netlist, ["dco", "bias"])
    folder = spicerun.run_folder("dco_noise")
    vdd = spicerun.supply_voltage(header)

    # 4 GHZ CODE
    if options.code:
        code, count = options.code
        period = 1 / TARGET
    else:
        fit = pll_deck.fit_oscillator(header, netlist, folder / "fit", TARGET)
        code, count = fit["coarse_code"], int(round(fit["count_at_target"]))
        a0, a1, a2 = fit["coefficients"]
        period = 1 / (a0 + a1 * count + a2 * count ** 2)
    ports = port_nets(code, count)
    step = period / POINTS_PER_PERIOD * options.step_scale

    # RING RUNS
    charge = KICK_CHARGE * options.kick_scale
    kicks = kick_times(START, period)
    signs = kick_signs(KICKS)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    short = START + WINDOW
    runs = {
        "plus": dict(kick=kick_source(kicks, charge * signs)),
        "minus": dict(kick=kick_source(kicks, -charge * signs)),
        "vbn_up": dict(offset_n=OFFSET), "vbn_down": dict(offset_n=-OFFSET),
        "vbp_up": dict(offset_p=OFFSET), "vbp_down": dict(offset_p=-OFFSET),
        "dc_up": dict(kick=f"dc {DC_CURRENT:g}"), "dc_down": dict(kick=f"dc {-DC_CURRENT:g}"),
    }
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {name: pool.submit(ring_run, header, netlist, vdd, folder, name, ports,
                                  stop if name in ("plus", "minus") else short, step, **sources)
                for name, sources in runs.items()}
        waves = {name: job.result() for name, job in jobs.items()}

    # ISF
    plus, minus = rising(waves["plus"], vdd), rising(waves["minus"], vdd)
    measured_period = mean_period(plus, minus, kicks[0])
    sensitivity = phase_jumps(plus, minus, kicks, measured_period) * signs / charge
    paired = min(plus.size, minus.size)
    phases = kick_phases(0.5 * (plus[:paired] + minus[:paired]), kicks, measured_period)
    _, isf = on_grid(phases, sensitivity, BIAS_POINTS)
    _, isf_fine = on_grid(phases, sensitivity, 256)

    # BIAS GAINS
    shifts = {name: window_frequency(waves[f"{name}_up"], vdd, START, short)
              - window_frequency(waves[f"{name}_down"], vdd, START, short) for name in ("vbn", "vbp", "dc")}
    gains = {pin: shifts[pin] / (2 * OFFSET) for pin in ("vbn", "vbp")}

    # A dc current into ring1 moves the frequency by the ISF's mean, which
    # checks the mean that sets the flicker upconversion.
    isf_dc_check = 2 * np.pi * shifts["dc"] / (2 * DC_CURRENT)

    # NOISE RUNS
    # The bias points are sampled in the last whole cycle before the first
    # kick, from the edge that sets phase zero of the ISF.
    first = int(np.nonzero(minus < kicks[0])[0][-2])
    points = sample_cycle(waves["minus"], minus, first, BIAS_POINTS)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        device_job = pool.submit(spicerun.run, device_deck(header, netlist, ports, points), folder, "devices")
        bias_job = pool.submit(spicerun.run, bias_deck(header, netlist, gains["vbn"], gains["vbp"]),
                               folder, "bias")
        require_sparse(device_job.result(), "devices")
        require_sparse(bias_job.result(), "bias")
    rows = [noise_parts(folder / f"point{index}.raw") for index in range(BIAS_POINTS)]
    frequency = rows[0][0]
    if any(not np.array_equal(row[0], frequency) for row in rows):
        raise measure.MeasurementError("the bias points' noise sweeps differ")
    white = np.array([row[1] for row in rows])
    flicker = {device: np.array([row[2][device] for row in rows]) for device in rows[0][2]}

    # PHASE NOISE
    # The three stages are alike, each a third of a period from the next, so
    # each adds what stage 1 adds into ring1.
    ring_white, ring_flicker = (STAGES * part for part in phase_noise(frequency, isf, white, flicker))
    bias_frequency, bias_white, bias_flicker = noise_parts(folder / "bias.raw")
    if not np.allclose(bias_frequency, frequency):
        raise measure.MeasurementError("the bias noise sweep differs from the ring's")
    bias_white = bias_phase_noise(frequency, bias_white)
    bias_flicker = bias_phase_noise(frequency, sum(bias_flicker.values()))
    total = ring_white + ring_flicker + bias_white + bias_flicker
    figures = {
        "phase_noise_1mhz_dbc": dbc(at(frequency, total, OFFSET_FREQUENCY)),
        "ring_thermal_1mhz_dbc": dbc(at(frequency, ring_white, OFFSET_FREQUENCY)),
        "ring_flicker_1mhz_dbc": dbc(at(frequency, ring_flicker, OFFSET_FREQUENCY)),
        "bias_1mhz_dbc": dbc(at(frequency, bias_white + bias_flicker, OFFSET_FREQUENCY)),
        "bias_thermal_1mhz_dbc": dbc(at(frequency, bias_white, OFFSET_FREQUENCY)),
        "bias_flicker_1mhz_dbc": dbc(at(frequency, bias_flicker, OFFSET_FREQUENCY)),
        "flicker_corner_khz": corner(frequency, ring_flicker + bias_flicker, ring_white + bias_white) / 1e3,
        "coarse_code": code,
        "fine_count": count,
        "frequency_ghz": 1 / measured_period / 1e9,
        "isf_rms_rad_per_fc": float(np.sqrt(np.mean(isf_fine ** 2))) * 1e-15,
        "isf_dc_rad_per_fc": float(np.mean(isf_fine)) * 1e-15,
        "isf_peak_rad_per_fc": float(np.max(np.abs(sensitivity))) * 1e-15,
        "isf_dc_from_current_rad_per_fc": isf_dc_check * 1e-15,
        "vbn_gain_mhz_per_mv": gains["vbn"] / 1e9,
        "vbp_gain_mhz_per_mv": gains["vbp"] / 1e9,
        "kick_fc": charge * 1e15,
    }

    print("The phase noise is an estimate from simulated sensitivities and device noise; "
          "ngspice devices are silent in a transient.")
    print("kick  phase (rad)  h (rad/fC)")
    for index in np.argsort(phases):
        print(f"{index:4d}  {phases[index]:11.4f}  {sensitivity[index] * 1e-15:10.5f}")
    spicerun.print_figures(figures)

    if os.environ.get("DCO_NOISE_PLOT"):
        plot(os.environ["DCO_NOISE_PLOT"], frequency,
             {"ring thermal": ring_white, "ring flicker": ring_flicker,
              "bias": bias_white + bias_flicker, "total": total})


def plot(path, frequency, parts):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for label, values in parts.items():
        style = dict(color="k", lw=1.2, ls="--") if label == "total" else dict(lw=1.2)
        axes.semilogx(frequency, dbc(values), label=label, **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, DeckError, OSError, ValueError) as error:
        print(f"dco_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
