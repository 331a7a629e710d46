"""Settling run at N = 16 from preset codes, behavioural oscillator and dividers."""
import argparse
import math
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
PERIOD = pll_deck.REFERENCE_PERIOD

RATIO = 16
CYCLES = 40
WINDOW = 16
BAND_LSB = 3
START_ERROR = 15e-12           # feedback late at the load edge at the TDC inputs, before rounding
TDA_GAIN = 0b0010              # code 8, untrimmed
MAX_STEP = 50e-12

FIRST_EDGE = 1e-9
LOAD_EDGE = 2                  # the presets load on the third edge of the 4 ns grid

# RESET BURST
# The register writes before the load take more reference edges than the
# grid has before its load edge, so short pulses after the reset release
# carry the rest. The load edge and the TDC's last two conversions before it
# stay where they were.
BURST = tuple(0.4e-9 + 60e-12 * index for index in range(cosim.LOAD_EDGE - LOAD_EDGE))
BURST_HIGH = 30e-12

MODEL_START = 0.2e-9           # after the load edge, once the codes have settled
SAMPLE_DELAY = 3e-9            # decoded phase and fine count are read this long after each edge
STOP_DELAY = 3.2e-9
EDGE_10_90 = 12e-12            # the reference's 15 ps ramp

# Fine LSB deck: stage over the start line's taps 1 to 13, amplifier gain from a line through four residues
LSB_TAPS = ("xtdc.xcoarse.t1", "xtdc.xcoarse.t13")
LSB_STAGES = 12
# The first conversion after the supply ramp starts from undefined residue nodes and is dropped.
# The others spread the residue over a stage, because two close inputs read the
# amplifier's incremental gain, which varies by about 10 %.
LSB_OFFSETS = (1e-12, 1e-12, 4e-12, 7e-12, 10e-12)
LSB_DROPPED = 1
LSB_PAIRS = (("xtdc.res_lead", "xtdc.res_lag"), ("xtdc.amp_lead", "xtdc.amp_lag"))
LSB_MAX_STEP = 20e-12
LSB_WINDOW = 1.5e-9


# INCLUDES

def write_corner(folder, header, netlist):
    lines = [f".include {Path(path).resolve()}" for path in
             (header, netlist, ROOT / "circuits" / "tdc.sp", BENCHES / "loop_oscillator.sp")]
    (Path(folder) / "loop_corner.inc").write_text("\n".join(lines) + "\n")


def pwl_source(name, node, points):
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"V{name} {node} 0 pwl({text})\n"


def edge_points(rises, vdd, edge=15e-12, width=PERIOD / 2):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + width
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


# FINE LSB AT THE CORNER

def measure_lsb(folder, header, netlist, vdd):
    """Stage, gain and fine LSB of the transistor TDC at gain code 8."""
    folder = Path(folder)
    write_corner(folder, header, netlist)
    starts = [FIRST_EDGE + index * PERIOD for index in range(len(LSB_OFFSETS))]
    stop_time = starts[-1] + LSB_WINDOW
    (folder / "loop_lsb.inc").write_text(
        pwl_source("start", "start_src", edge_points(starts, vdd))
        + pwl_source("stop", "stop_src", edge_points([s + d for s, d in zip(starts, LSB_OFFSETS)], vdd))
        + f".param max_step={LSB_MAX_STEP:.3e} stop_time={stop_time:.6e}\n")
    spicerun.run((BENCHES / "loop_lsb.sp").read_text(), folder, "loop_lsb")

    names = ["start", "stop", *LSB_TAPS, *LSB_PAIRS[0], *LSB_PAIRS[1]]
    wave = spicerun.read_wrdata(folder / "loop_lsb.data", names)
    level = vdd / 2
    reference = measure.edges(wave["time"], wave["start"], level, "rise")
    if reference.size != len(starts):
        raise measure.MeasurementError(f"{reference.size} start edges in the LSB deck, expected {len(starts)}")

    def crossing(name, begin):
        return measure.first_crossing(wave["time"], wave[name], level, begin, begin + LSB_WINDOW)

    taps = [crossing(name, reference[LSB_DROPPED] - 50e-12)[0] for name in LSB_TAPS]
    pairs = []
    for lead, lag in LSB_PAIRS:
        times = []
        for begin in reference[LSB_DROPPED:]:
            (lead_time, lead_way), (lag_time, lag_way) = crossing(lead, begin), crossing(lag, begin)
            if lead_way != lag_way:
                raise measure.MeasurementError(f"{lead} and {lag} cross in opposite directions")
            times.append((lead_time, lag_time))
        pairs.append(times)
    stage, gain, lsb = measure.fine_lsb(taps[0], taps[1], LSB_STAGES, pairs[0], pairs[1])

    # stop path minus start path, from the sources to the TDC inputs
    kept = reference[LSB_DROPPED:]
    stops = [crossing("stop", begin - 100e-12)[0] for begin in kept]
    skew = measure.skew(kept, stops, LSB_OFFSETS[LSB_DROPPED:])
    return {"stage": stage, "gain": gain, "lsb": lsb, "skew": skew,
            "inputs": [lag - lead for lead, lag in pairs[0]],
            "outputs": [lag - lead for lead, lag in pairs[1]]}


# LOOP SETTINGS

def loop_settings(fit, lsb, start_error=START_ERROR):
    """Gains, preset, start error and the sampled loop's prediction for this LSB and fit.

    The offset that cancels the slow mode is rounded to 1/16 unit and the
    start error is then scaled to the rounded offset. The band register
    holds the preset in 1/8 unit, so an odd sixteenth is dropped and that
    much of the offset is missing at the start, which the predicted window
    mean includes.
    """
    gain = loop_gains.loop_gain(RATIO, fit["fine_step"], fit["f_nominal"], lsb)
    codes = loop_gains.gains(gain)
    alpha = codes["alpha_code"] / loop_gains.ALPHA_SCALE
    rho = codes["rho_code"] / loop_gains.RHO_SCALE
    bandwidth, peaking = loop_gains.bandwidth_and_peaking(alpha, rho, gain)
    offset = loop_gains.preset_offset(alpha, rho, gain, start_error / lsb)
    planned = int(round((fit["count_at_target"] + offset) * 16))
    if not 0 <= planned < 48 * 16:
        raise ValueError(f"preset {planned / 16:g} units is outside the fine bank")
    start_error *= (planned / 16 - fit["count_at_target"]) / offset
    if not 10e-12 <= abs(start_error) <= 20e-12:
        raise ValueError(f"start error {start_error * 1e12:.2f} ps is outside 10 to 20 ps")
    preset = planned * cosim.FINE_SCALE // 16
    applied = preset / cosim.FINE_SCALE - fit["count_at_target"]
    predicted = loop_gains.settling(alpha, rho, gain, start_error / lsb, applied, CYCLES)
    plain = loop_gains.settling(alpha, rho, gain, start_error / lsb, 0.0, CYCLES)
    return {
        "loop_gain": gain,
        "alpha_code": codes["alpha_code"],
        "rho_code": codes["rho_code"],
        "bandwidth": bandwidth,
        "peaking": peaking,
        "offset": applied,
        "preset": preset,
        "start_error": start_error,
        "predicted_mean": float(np.mean(predicted[-WINDOW:])) * lsb,
        "plain_mean": float(np.mean(plain[-WINDOW:])) * lsb,
    }


# SETTLING RUN

def load_time():
    return FIRST_EDGE + LOAD_EDGE * PERIOD


def run_loop(folder, header, netlist, vdd, fit, settings, skew, cycles, max_step):
    folder = Path(folder)
    write_corner(folder, header, netlist)
    edges = LOAD_EDGE + cycles
    stop_time = FIRST_EDGE + (edges - 1) * PERIOD + STOP_DELAY
    divided = fit["f_nominal"] / RATIO
    # the divider's source leads by the path skew, so the error is planned at the TDC inputs
    theta = (-divided * (load_time() + settings["start_error"] - skew)) % 1.0
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi * divided * EDGE_10_90)
    a0, a1, a2 = fit["coefficients"]
    parameters = {
        "fit_nominal": f"{fit['f_nominal']:.12e}",
        "fit_offset": f"{a0 - fit['f_nominal']:.12e}",
        "fit_slope": f"{a1:.12e}",
        "fit_curve": f"{a2:.12e}",
        "fit_coarse_code": str(fit["coarse_code"]),
        "fit_coarse_step": f"{fit['coarse_step']:.12e}",
        "model_ratio": str(RATIO),
        "model_theta": f"{theta:.12f}",
        "model_sharpness": f"{sharpness:.6e}",
        "model_start": f"{load_time() + MODEL_START:.6e}",
        "max_step": f"{max_step:.3e}",
        "stop_time": f"{stop_time:.6e}",
    }
    (folder / "loop_fit.inc").write_text("".join(f".param {key}={value}\n" for key, value in parameters.items()))
    rises = [FIRST_EDGE + index * PERIOD for index in range(edges)]
    points = edge_points(BURST, vdd, width=BURST_HIGH) + edge_points(rises, vdd)[1:]
    (folder / "loop_reference.inc").write_text(pwl_source("ref", "ref_src", points) + "Rref ref_src ref_in 50\n")

    logic = cosim.compile_logic(folder / "logic", COARSE_PRESET=fit["coarse_code"],
                                FINE_PRESET=settings["preset"], ALPHA=settings["alpha_code"],
                                RHO=settings["rho_code"], RATIO=RATIO // 2, TDA_GAIN=TDA_GAIN)
    codes = {f"g{bit}": f"gain{bit}_b" for bit in range(4)}
    codes["cal"] = "cal_b"
    probes = ([f"fine{bit}" for bit in range(48)] + [f"coarse{bit}" for bit in range(7)]
              + [f"phase{bit}" for bit in range(8)])
    inputs = {"clk_ref": "clk_ref", "rst_n": "rst_n",
              **{f"qc{bit}": f"qc{bit}" for bit in range(12)}, **{f"qf{bit}": f"qf{bit}" for bit in range(11)}}
    (folder / "loop_logic.inc").write_text(cosim.logic_deck(logic, inputs=inputs, codes=codes, probes=probes))

    # A stall is reported as a failure, never rerun at a smaller step.
    spicerun.run((BENCHES / "loop.sp").read_text(), folder, "loop")


def cycle_record(folder, vdd, fit, preset, cycles):
    """Phase at the TDC inputs, decoded phase and fine count for each loop cycle."""
    folder = Path(folder)
    wave = spicerun.read_wrdata(folder / "loop_edges.data", ["reference", "feedback"])
    reference = measure.edges(wave["time"], wave["reference"], vdd / 2, "rise")
    feedback = measure.edges(wave["time"], wave["feedback"], vdd / 2, "rise")
    burst = reference[reference < (BURST[-1] + FIRST_EDGE) / 2]
    if burst.size != len(BURST):
        raise measure.MeasurementError(f"{burst.size} reference edges in the reset burst, expected {len(BURST)}")
    reference = reference[burst.size:]
    if reference.size != LOAD_EDGE + cycles:
        raise measure.MeasurementError(f"{reference.size} reference edges, expected {LOAD_EDGE + cycles}")
    errors = measure.phase_errors(reference[LOAD_EDGE:], feedback, PERIOD / 4)

    words = spicerun.read_wrdata(folder / "loop_words.data", ["count", "code", "word"])
    sample = reference + SAMPLE_DELAY
    count = np.interp(sample, words["time"], words["count"])
    code = np.interp(sample, words["time"], words["code"])
    raw = np.interp(sample, words["time"], words["word"])
    for name, values in (("fine count", count), ("coarse code", code), ("decoded phase", raw)):
        if np.any(np.abs(values - np.rint(values)) > 0.05):
            raise measure.MeasurementError(f"{name} bits are not at the rails when read")
    count, code, raw = np.rint(count).astype(int), np.rint(code).astype(int), np.rint(raw).astype(int)

    # the presets must come out on the load edge and not before
    whole = preset // cosim.FINE_SCALE
    if count[LOAD_EDGE - 1] != 0 or count[LOAD_EDGE] not in (whole, whole + 1) \
            or code[LOAD_EDGE] != fit["coarse_code"]:
        raise measure.MeasurementError(
            f"presets not loaded on edge {LOAD_EDGE}: counts {count[:LOAD_EDGE + 1].tolist()}, "
            f"coarse {code[LOAD_EDGE]}, expected {whole} and {fit['coarse_code']}")
    decoded = np.where(raw > 127, raw - 256, raw)
    return reference[LOAD_EDGE:], errors, decoded[LOAD_EDGE:], count[LOAD_EDGE:]


def write_record(folder, reference, errors, decoded, count):
    with open(Path(folder) / "settling.csv", "w") as out:
        out.write("cycle,time_ns,phase_ps,decoded_lsb,fine_count\n")
        for cycle, (time, error, lsb, units) in enumerate(zip(reference, errors, decoded, count)):
            out.write(f"{cycle},{time * 1e9:.4f},{error * 1e12:.4f},{lsb},{units}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help="loop cycles; lock is judged only on the full run")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in s")
    args = parser.parse_args()
    if not 1 <= args.cycles <= CYCLES:
        raise ValueError(f"cycles must be 1 to {CYCLES}")

    header, netlist = spicerun.corner_files()
    vdd = spicerun.supply_voltage(header)
    fit = pll_deck.fit_oscillator(header, netlist, spicerun.run_folder("fit"))
    lsb = measure_lsb(spicerun.run_folder("lsb"), header, netlist, vdd)
    settings = loop_settings(fit, lsb["lsb"])

    print(f"fit: coarse code {fit['coarse_code']}, fine counts {fit['counts']} give "
          + ", ".join(f"{f / 1e9:.5f}" for f in fit["frequencies"]) + " GHz, "
          f"4 GHz at count {fit['count_at_target']:.3f}, coarse step {fit['coarse_step'] / 1e6:.2f} MHz")
    print("lsb: amplifier inputs " + ", ".join(f"{t * 1e12:.3f}" for t in lsb["inputs"]) + " ps give "
          + ", ".join(f"{t * 1e12:.3f}" for t in lsb["outputs"]) + " ps")
    print(f"input_skew_ps = {lsb['skew'] * 1e12:.4f}")
    print(f"tdc_stage_ps = {lsb['stage'] * 1e12:.4f}")
    print(f"tda_gain = {lsb['gain']:.4f}")
    print(f"measured_lsb_ps = {lsb['lsb'] * 1e12:.4f}")
    print(f"fine_gain_mhz = {fit['fine_step'] / 1e6:.4f}")
    print(f"loop_gain = {settings['loop_gain']:.4f}")
    print(f"alpha_code = {settings['alpha_code']}")
    print(f"rho_code = {settings['rho_code']}")
    print(f"bandwidth_mhz = {settings['bandwidth'] / 1e6:.3f}")
    print(f"peaking_db = {settings['peaking']:.3f}")
    print(f"planned_start_error_ps = {settings['start_error'] * 1e12:.4f}")
    print(f"preset_offset_units = {settings['offset']:.4f}")
    print(f"predicted_window_mean_ps = {settings['predicted_mean'] * 1e12:.4f}")
    print(f"sampled loop: preset {settings['preset'] / cosim.FINE_SCALE:.4f} units; a start with no offset "
          f"would leave {settings['plain_mean'] * 1e12:.3f} ps in the window")

    folder = spicerun.run_folder("loop")
    run_loop(folder, header, netlist, vdd, fit, settings, lsb["skew"], args.cycles, args.max_step)
    reference, errors, decoded, count = cycle_record(folder, vdd, fit, settings["preset"], args.cycles)
    write_record(spicerun.run_folder("."), reference, errors, decoded, count)

    print("cycle  phase (ps)  decoded (LSB)  fine count")
    for cycle, (error, lsb_value, units) in enumerate(zip(errors, decoded, count)):
        print(f"{cycle:5d}  {error * 1e12:10.3f}  {lsb_value:13d}  {units:10d}")
    print(f"initial_error_ps = {errors[0] * 1e12:.4f}")
    if args.cycles == CYCLES:
        locked, static = measure.settling(errors, decoded, WINDOW, BAND_LSB)
        settled = measure.settled_cycle(decoded, BAND_LSB)
        print(f"settled from cycle {settled}" if settled is not None else "never settled within +-3 LSB")
        print(f"window_mean_ps = {static * 1e12:.4f}")
        print(f"locked = {int(locked)}")
        print(f"static_phase_error_ps = {abs(static) * 1e12:.4f}")
    else:
        print(f"run of {args.cycles} of {CYCLES} cycles: lock and static phase error are not judged")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, cosim.CosimError,
            OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
