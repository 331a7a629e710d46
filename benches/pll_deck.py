"""Sources, logic nets and the oscillator fit for decks around pll_core."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FINE_UNITS = 48


def core_instance():
    """The pll_core instance line, with bench nets named as its ports."""
    text = (ROOT / "circuits" / "pll_core.sp").read_text()
    header = re.sub(r"\n\+", " ", text).splitlines()[0].split()
    ports = header[2:]
    return "xcore " + " ".join(ports) + " pll_core\n", ports


# BENCH NETS

CONTROL_LEVELS = {"bias_en": 1, "dco_en": 1, "sel": 1, "lor": 0, "mux_rst_n": 1}
LOGIC_CODES = ([f"fine{i}" for i in range(47, -1, -1)] + [f"coarse{i}" for i in range(6, -1, -1)]
               + [f"m{i}" for i in range(3, -1, -1)] + [f"g{i}" for i in range(3, -1, -1)] + ["cal"])
PHASE_BITS = [f"phase{i}" for i in range(8)]


def logic_port(name):
    """pll_core port that a logic output drives."""
    if name.startswith("m"):
        return "ratio" + name[1:]
    if name.startswith("g"):
        return "gain" + name[1:]
    return name


def control_sources(vdd, release_time):
    """Static control bits and the two resets, each through a source resistance."""
    lines = ["* CONTROL"]
    for name, level in CONTROL_LEVELS.items():
        lines.append(f"V{name} {name}_src 0 {level * vdd}")
        lines.append(f"R{name} {name}_src {name} {{1k*rspread}}")
    for name in ("div_rst_n", "rst_n"):
        lines.append(f"V{name} {name}_src 0 pwl(0 0 {release_time:.6e} 0 {release_time + 20e-12:.6e} {vdd})")
        lines.append(f"R{name} {name}_src {name} {{1k*rspread}}")
    return "\n".join(lines) + "\n"


def freeze_source(vdd, release_time):
    """The filter is held until the loop's first cycle."""
    return (f"Vfreeze freeze_src 0 pwl(0 {vdd} {release_time:.6e} {vdd} {release_time + 20e-12:.6e} 0)\n"
            "Rfreeze freeze_src freeze {1k*rspread}\n")


def logic_drive():
    """Each logic output into its pll_core port, through a source resistance.

    The code drivers inside pll_core are the transistor inverters that every
    logic output passes.
    """
    return "".join(f"Rdrive_{name} d2a_{name} {logic_port(name)} {{1k*rspread}}\n" for name in LOGIC_CODES)


def reference_source(vdd, first_edge, cycles, offset=lambda cycle: 0.0, edge=15e-12):
    """250 MHz reference with real edges through 50 ohm.

    Edge k is at mid-swing at first_edge + 4 ns k + offset(k), so a step
    in offset is a phase step of the reference.
    """
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = first_edge + cycle * REFERENCE_PERIOD + offset(cycle)
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"Vref ref_src 0 pwl({text})\nRref ref_src ref_in 50\n"


# FIT AT THE CORNER

def fit_oscillator(header, netlist, folder, target=4e9):
    """Coarse band nearest the target and the fine law in it, from transistor runs.

    The DCO bench's two-point calibration predicts the band; the three bands
    around it are then measured at fine counts 0, 24 and 48, and the band
    whose middle lies nearest the target gives a quadratic in the fine count.
    The coarse step is the mean step to its neighbours at count 24.
    """
    import numpy as np
    import dco
    import spicerun

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.supply_voltage(header)
    period_of = dco.predictor(dco.calibrate(header, netlist, folder, vdd))
    predicted = min(range(dco.COARSE_CODES), key=lambda code: abs(1 / period_of((code, 24)) - target))
    bands = [code for code in (predicted - 1, predicted, predicted + 1) if 0 <= code < dco.COARSE_CODES]
    counts = [0, 24, 48]
    points = [(code, count) for code in bands for count in counts]
    results = dco.run_points(header, netlist, folder, points, period_of, vdd, "fit")
    measured = {point: frequency for point, frequency, _ in results}
    inside = [code for code in bands if measured[(code, 0)] <= target <= measured[(code, 48)]]
    if not inside:
        raise ValueError(f"no coarse band near code {predicted} holds {target / 1e9:g} GHz")
    code = min(inside, key=lambda band: abs(measured[(band, 24)] - target))
    frequencies = [measured[(code, count)] for count in counts]
    a2, a1, a0 = np.polyfit(counts, frequencies, 2)
    roots = [root.real for root in np.roots([a2, a1, a0 - target])
             if abs(root.imag) < 1e-9 and 0 <= root.real <= 48]
    if not roots:
        raise ValueError(f"band {code} does not reach {target / 1e9:g} GHz")
    count = roots[0]
    neighbours = [band for band in bands if band != code]
    coarse_step = np.mean([(measured[(band, 24)] - measured[(code, 24)]) / (band - code) for band in neighbours])
    return {
        "coarse_code": code,
        "counts": counts,
        "frequencies": frequencies,
        "coefficients": (a0, a1, a2),
        "count_at_target": count,
        "fine_step": a1 + 2 * a2 * count,
        "f_nominal": target,
        "coarse_step": float(coarse_step),
    }
