"""Compile pll_ctrl for ngspice's d_cosim and write its bridges into a deck."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "pll_ctrl_cosim"

FINE_SCALE = 8                 # the preset's steps a fine unit, as the band register holds it
DEFAULTS = {
    "COARSE_PRESET": 64,
    "FINE_PRESET": 24 * FINE_SCALE,
    "ALPHA": 12,
    "RHO": 20,
    "RATIO": 8,
    "TDA_GAIN": 0b0010,
}

# The wrapper's writer needs two edges for the reset synchroniser and four
# for BAND, GAIN, TRIM and CTRL, and the codes come out on the edge after.
LOAD_EDGE = 6


def bits(name, width):
    return [f"{name}{index}" for index in reversed(range(width))]


# Node order of the wrapper's ports, most significant bit first
INPUTS = ["clk_ref", "clk_div", "rst_n", "freeze"] + bits("qc", 12) + bits("qf", 11) + bits("s", 5)
CONTROLS = ["bias_en", "bias_byp", "dco_en", "div_rst_n", "sel", "lor", "mux_rst_n", "locked", "cal_done",
            "cal_fail"]
OUTPUTS = (bits("fine", 48) + bits("coarse", 7) + bits("m", 4) + bits("g", 4)
           + ["cal", "sat"] + bits("phase", 8) + CONTROLS)
CODES = bits("fine", 48) + bits("coarse", 7) + bits("m", 4) + bits("g", 4) + ["cal"]


class CosimError(RuntimeError):
    pass


def compile_logic(folder, **settings):
    """Build the wrapper with these settings into folder; return the vvp path.

    Settings are the wrapper's parameters (ALPHA=15, RATIO=9, ...), fixed at
    compile time with iverilog -P, so every run builds its own copy. The
    writer puts them into the registers after reset, so each must fit its
    field: FINE_PRESET in eighths of a unit below the top of the bank, RATIO
    the divider modulus 6 to 10.
    """
    unknown = set(settings) - set(DEFAULTS)
    if unknown:
        raise CosimError(f"unknown logic settings {sorted(unknown)}")
    values = {**DEFAULTS, **settings}
    limits = {"COARSE_PRESET": (0, 127), "FINE_PRESET": (0, 48 * FINE_SCALE - 1), "ALPHA": (0, 255),
              "RHO": (0, 255), "RATIO": (6, 10), "TDA_GAIN": (0, 15)}
    for name, (low, high) in limits.items():
        if not low <= int(values[name]) <= high:
            raise CosimError(f"{name} = {values[name]} is outside {low} to {high}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / TOP
    sources = [ROOT / "tb" / f"{TOP}.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(target)]
    command += [f"-P{TOP}.{name}={int(value)}" for name, value in values.items()]
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def logic_deck(vvp, inputs=None, codes=None, probes=(), vdd="vdd", vss="vss",
               edge="20p", source_resistance="1k", input_load="0.5f"):
    """Deck lines that put the compiled logic between analog nets.

    inputs maps each logic input (INPUTS) to the analog net that drives it;
    inputs left out are tied low. codes maps logic outputs to the block nets
    they reach through code_inv, so those nets carry the inverted bit.
    probes are logic outputs brought out as analog nets named d2a_<bit>
    with no inverter, for reading only.
    """
    inputs = dict(inputs or {})
    codes = dict(codes or {})
    for name in inputs:
        if name not in INPUTS:
            raise CosimError(f"{name} is not a logic input")
    for name in list(codes) + list(probes):
        if name not in OUTPUTS:
            raise CosimError(f"{name} is not a logic output")
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise CosimError(f"{vvp} is missing")

    lines = ["* LOGIC", f"Vcosim_tie cosim_tie {vss} 0"]

    # Inputs are sensed at mid-supply and loaded as a logic pin would load them.
    sensed = [inputs.get(name, "cosim_tie") for name in INPUTS]
    lines.append(f"Acosim_in [{' '.join(sensed)}] [{' '.join('dl_' + name for name in INPUTS)}] cosim_adc")
    lines.append(f".model cosim_adc adc_bridge in_low={{{vdd}/2}} in_high={{{vdd}/2}} "
                 "rise_delay=1p fall_delay=1p")
    for name in inputs:
        lines.append(f"Ccosim_{name} {inputs[name]} {vss} {{{input_load}*cspread}}")

    lines.append(f"Acosim [{' '.join('dl_' + name for name in INPUTS)}] "
                 f"[{' '.join('dl_' + name for name in OUTPUTS)}] cosim_logic")
    lines.append(f'.model cosim_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p')

    # Outputs leave through a bridge with real edges and a source resistance.
    bridged = [name for name in OUTPUTS if name in codes or name in probes]
    if bridged:
        lines.append(f"Acosim_out [{' '.join('dl_' + name for name in bridged)}] "
                     f"[{' '.join('d2a_' + name for name in bridged)}] cosim_dac")
        lines.append(f".model cosim_dac dac_bridge out_low=0 out_high={{{vdd}}} "
                     f"t_rise={edge} t_fall={edge}")
    for name in bridged:
        if name in codes:
            lines.append(f"Rcosim_{name} d2a_{name} ci_{name} {{{source_resistance}*rspread}}")
            lines.append(f"Cwci_{name} ci_{name} {vss} {{cwire*cspread}}")
            lines.append(f"Xinv_{name} {vdd} {vss} ci_{name} {codes[name]} code_inv")
        else:
            lines.append(f"Cprobe_{name} d2a_{name} {vss} {{{input_load}*cspread}}")
    return "\n".join(lines) + "\n"


def code_nets(prefix="", suffix="_b"):
    """Default block nets for every code bit, e.g. fine12 -> fine12_b."""
    return {name: f"{prefix}{name}{suffix}" for name in CODES}


def word_at(columns, name, width, threshold, index, signed=True):
    """Value of probed bits name0..name<width-1> at one sample."""
    word = 0
    for bit in range(width):
        key = f"{name}{bit}"
        if key not in columns:
            raise CosimError(f"{key} was not probed")
        word |= int(columns[key][index] > threshold) << bit
    if signed and word >> (width - 1):
        word -= 1 << width
    return word
