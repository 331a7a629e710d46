#!/usr/bin/env python3
"""Settling run at N = 16 from preset codes with a 20 ps phase error."""
import argparse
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

RATIO = 16
CYCLES = 100
INITIAL_ERROR = 20e-12
DESIGN_LSB = 1.5e-12           # coarse stage of 12 ps over 8
TDA_GAIN = 0b0011              # nominal gain 8, untrimmed
WINDOW = 32
SUPPLY_RAMP = 200e-12
MAX_STEP = 2e-12             # 4 ps and above stall in the whole loop (see failures)

# Eight reference cycles of the whole transistor loop took 37 minutes of
# wall time at typical (make agreement), so 100 cycles far exceed the 30
# minutes a corner at which the run is split.
SPLIT_REASON = "the whole transistor loop is over 30 minutes a corner for 100 cycles"

FIRST_EDGE = 2e-9
RELEASE = 1e-9
START_CYCLE = 3                # presets are out after the reset synchroniser and the load


def settings(fit):
    gain = loop_gains.loop_gain(RATIO, fit["fine_step"], fit["f_nominal"], DESIGN_LSB)
    codes = loop_gains.gains(gain)
    preset = int(round(fit["count_at_target"] * 16))
    return gain, codes, {
        "COARSE_PRESET": fit["coarse_code"],
        "FINE_PRESET": preset,
        "ALPHA": codes["alpha_code"],
        "RHO": codes["rho_code"],
        "RATIO": RATIO // 2,
        "TDA_GAIN": TDA_GAIN,
    }


def build(header, netlist, fit, logic, vdd, behavioural=True, cycles=CYCLES,
          initial_error=INITIAL_ERROR, shift=0.0, step_cycle=None, step=0.0, hold=False, tdc=True,
          max_step=MAX_STEP, probe_oscillator=False):
    """Closed-loop deck; returns it with the time of the loop's first reference edge.

    From the loop's first cycle on, the reference moves by shift, which
    lines a transistor run up with its own feedback edge. The edges before
    it, which load the preset codes, stay where the line-up run had them. From
    loop cycle step_cycle on it moves by step as well. hold keeps the filter
    frozen for the whole run. Without tdc the converter is cut down to its
    input devices (pll_deck.core_text).
    """
    start_edge = FIRST_EDGE + START_CYCLE * pll_deck.REFERENCE_PERIOD + shift
    # after the previous edge's falling-edge sample, before this edge's own
    start_time = start_edge + 1e-9

    def offset(edge):
        moved = shift if edge >= START_CYCLE else 0.0
        if step_cycle is not None and edge >= START_CYCLE + step_cycle:
            moved += step
        return moved

    instance, _ = pll_deck.core_instance()
    stop = start_edge + (cycles + 0.5) * pll_deck.REFERENCE_PERIOD
    probes = pll_deck.LOGIC_CODES + pll_deck.PHASE_BITS
    lines = [
        "* closed loop at N = 16",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {pll_deck.ROOT / 'circuits' / 'tdc.sp'}",
        pll_deck.core_text(behavioural, tdc),
    ]
    if not tdc:
        lines.append(pll_deck.tdc_input_load())
    if behavioural:
        theta0 = (-fit["f_nominal"] * (start_edge + initial_error) / RATIO) % 1.0
        lines.append(pll_deck.behavioural_oscillator(fit, RATIO, start_time, theta0))
    lines += [
        # supply ramp from zero, with no operating point: the flops and the
        # co-simulated logic have no defined DC state
        f"Vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})",
        "Vground vss 0 0",
        instance,
        "Cload clk_out vss {20f}",
        pll_deck.reference_source(vdd, FIRST_EDGE, int(stop / pll_deck.REFERENCE_PERIOD) + 1, offset),
        pll_deck.control_sources(vdd, RELEASE),
        pll_deck.freeze_source(vdd, stop + 1e-9 if hold else start_time),
        cosim.logic_deck(logic,
                         inputs={"clk_ref": "clk_ref", "rst_n": "rst_n", "freeze": "freeze",
                                 **{f"qc{i}": f"qc{i}" for i in range(12)},
                                 **{f"qf{i}": f"qf{i}" for i in range(10)}},
                         probes=probes),
        pll_deck.logic_drive(),
        ".options method=trap",
        ".save v(clk_ref) v(clk_div) v(xcore.clk_dco) i(Vsupply) " + " ".join(f"v(d2a_{name})" for name in probes),
        ".control",
        f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e} uic",
        "wrdata edges.data v(clk_ref) v(clk_div)",
        "wrdata power.data i(Vsupply)",
        "wrdata clock.data v(xcore.clk_dco)" if probe_oscillator else "",
        "let count = (" + " + ".join(f"v(d2a_fine{i})" for i in range(48)) + f") / {vdd}",
        "let word = (" + " + ".join(f"{2 ** i} * v(d2a_phase{i})" for i in range(8)) + f") / {vdd}",
        "linearize count word",
        "wrdata words.data count word",
        "echo deck done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start_edge


def run_deck(folder, name, **deck):
    """Build and run a closed-loop deck, once more at 0.6 times the step if it stalls.

    Returns the time of the loop's first reference edge.
    """
    text, start_edge = build(**deck)
    try:
        spicerun.run(text, folder, name)
    except spicerun.SimulationError as error:
        if "timestep too small" not in str(error):
            raise
        step = 0.6 * deck.get("max_step", MAX_STEP)
        print(f"{name}: stalled at a {deck.get('max_step', MAX_STEP) * 1e12:g} ps step, "
              f"rerun at {step * 1e12:g} ps")
        text, start_edge = build(**{**deck, "max_step": step})
        spicerun.run(text, folder, name)
    return start_edge


def cycle_record(folder, vdd, start_edge, cycles):
    """Phase at the TDC inputs and the logic's decoded phase and fine count, a cycle each."""
    edges = spicerun.read_wrdata(Path(folder) / "edges.data", ["ref", "feedback"])
    reference = measure.edges(edges["time"], edges["ref"], vdd / 2, "rise")
    feedback = measure.edges(edges["time"], edges["feedback"], vdd / 2, "rise")
    reference = reference[(reference > start_edge - 1e-10)][:cycles]
    if reference.size < cycles:
        raise measure.MeasurementError(f"{reference.size} reference edges, expected {cycles}")
    errors = measure.phase_errors(reference, feedback, pll_deck.REFERENCE_PERIOD / 4)
    words = spicerun.read_wrdata(Path(folder) / "words.data", ["count", "word"])
    # phase and codes settle by 3.5 ns after their reference edge
    sample = reference + 3.5e-9
    count = np.rint(np.interp(sample, words["time"], words["count"]))
    raw = np.rint(np.interp(sample, words["time"], words["word"])).astype(int)
    if np.any((raw < 0) | (raw > 255)):
        raise measure.MeasurementError("decoded phase bits are not rail to rail")
    decoded = np.where(raw > 127, raw - 256, raw)
    return reference, errors, decoded, count


def write_record(folder, reference, errors, decoded, count):
    with open(Path(folder) / "settling.csv", "w") as out:
        out.write("cycle,time_ns,phase_ps,decoded_lsb,fine_count\n")
        for cycle, (time, error, lsb, units) in enumerate(zip(reference, errors, decoded, count)):
            out.write(f"{cycle},{time * 1e9:.4f},{error * 1e12:.4f},{lsb},{int(units)}\n")


def report(errors, decoded, count, cycles):
    print("cycle  phase (ps)  decoded (LSB)  fine count")
    for cycle, (error, lsb, units) in enumerate(zip(errors, decoded, count)):
        print(f"{cycle:5d}  {error * 1e12:10.3f}  {lsb:13d}  {int(units):10d}")
    print(f"initial_error_ps = {errors[0] * 1e12:.4f}")
    if cycles < CYCLES:
        # A shortened run cannot show settling, so it gives no lock figure.
        print(f"run of {cycles} of the {CYCLES} settling cycles: lock and static phase error are not judged")
        return
    locked, static = measure.settling(errors, decoded, WINDOW)
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.4f}")
    print(f"phase_spread_ps = {np.std(errors[-WINDOW:]) * 1e12:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    cycles = args.cycles

    header, netlist = spicerun.corner_files()
    vdd = spicerun.supply_voltage(header)
    fit = pll_deck.fit_oscillator(header, netlist, spicerun.run_folder("fit"))
    gain, codes, logic_settings = settings(fit)
    folder = spicerun.run_folder("loop")
    logic = cosim.compile_logic(folder / "logic", **logic_settings)

    print("settling run: transistor TDC, bias, mux, driver and co-simulated logic; behavioural "
          f"oscillator and dividers fitted at this corner, because {SPLIT_REASON}")
    print(f"fit: coarse code {fit['coarse_code']}, fine counts {fit['counts']} give "
          + ", ".join(f"{f / 1e9:.5f}" for f in fit["frequencies"]) + " GHz")
    print(f"loop gain {gain:.4f} LSB a unit a cycle, alpha code {codes['alpha_code']}, "
          f"rho code {codes['rho_code']}, preset {logic_settings['FINE_PRESET'] / 16:.4f} units")

    start_edge = run_deck(folder, "loop", header=header, netlist=netlist, fit=fit, logic=logic,
                          vdd=vdd, cycles=cycles)
    reference, errors, decoded, count = cycle_record(folder, vdd, start_edge, cycles)
    write_record(folder, reference, errors, decoded, count)
    report(errors, decoded, count, cycles)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, cosim.CosimError,
            OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
