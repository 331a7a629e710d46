#!/usr/bin/env python3
"""Whole transistor loop started in lock at N = 16, with a 20 ps reference step."""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pll_deck  # noqa: E402
import spicerun  # noqa: E402

CYCLES = 16
STEP_CYCLE = 2
STEP = 20e-12                  # reference moves late, so the feedback reads early
ALIGN_CYCLES = 1


def integer_preset(settings):
    """Whole fine units, so the held word does not dither while the run lines up."""
    return {**settings, "FINE_PRESET": 16 * int(round(settings["FINE_PRESET"] / 16))}


def line_up(header, netlist, fit, logic, vdd, folder, initial_error):
    """Reference shift that puts the loop's first feedback edge initial_error late.

    The same deck runs with the filter held and the TDC cut down to its
    input devices, so the oscillator and dividers follow the path they will
    take in the real run up to its first cycle, and the feedback edge there
    is measured against the reference.
    """
    start_edge = loop.run_deck(folder, "line_up", header=header, netlist=netlist, fit=fit, logic=logic,
                               vdd=vdd, behavioural=False, cycles=ALIGN_CYCLES, hold=True, tdc=False)
    edges = spicerun.read_wrdata(Path(folder) / "edges.data", ["ref", "feedback"])
    reference = measure.edges(edges["time"], edges["ref"], vdd / 2, "rise")
    feedback = measure.edges(edges["time"], edges["feedback"], vdd / 2, "rise")
    first = reference[np.argmin(np.abs(reference - start_edge))]
    later = feedback[feedback > first - pll_deck.REFERENCE_PERIOD / 2]
    if later.size == 0:
        raise measure.MeasurementError("no feedback edge near the loop's first cycle")
    offset = later[0] - first
    shift = (offset - initial_error + pll_deck.REFERENCE_PERIOD / 2) % pll_deck.REFERENCE_PERIOD \
        - pll_deck.REFERENCE_PERIOD / 2
    return shift


def divider_counts(folder, vdd, feedback_edges):
    """Oscillator rising edges between successive feedback edges."""
    waves = spicerun.read_wrdata(Path(folder) / "clock.data", ["dco"])
    return measure.counts_between(measure.edges(waves["time"], waves["dco"], vdd / 2, "rise"), feedback_edges)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--initial-error", type=float, default=0.0, help="s, feedback late")
    parser.add_argument("--no-step", action="store_true")
    args = parser.parse_args()

    header, netlist = spicerun.corner_files()
    vdd = spicerun.supply_voltage(header)
    fit = pll_deck.fit_oscillator(header, netlist, spicerun.run_folder("fit"))
    gain, codes, settings = loop.settings(fit)
    settings = integer_preset(settings)
    folder = spicerun.run_folder("agreement")
    logic = cosim.compile_logic(folder / "logic", **settings)
    print(f"whole transistor loop: coarse code {fit['coarse_code']}, preset {settings['FINE_PRESET'] // 16} "
          f"units, alpha code {settings['ALPHA']}, rho code {settings['RHO']}, loop gain {gain:.4f}")

    shift = line_up(header, netlist, fit, logic, vdd, folder, args.initial_error)
    print(f"reference moved by {shift * 1e12:.2f} ps to start in lock")
    step_cycle = None if args.no_step else STEP_CYCLE
    start_edge = loop.run_deck(folder, "loop", header=header, netlist=netlist, fit=fit, logic=logic, vdd=vdd,
                               behavioural=False, cycles=args.cycles, shift=shift, step_cycle=step_cycle,
                               step=STEP, probe_oscillator=True)
    reference, errors, decoded, count = loop.cycle_record(folder, vdd, start_edge, args.cycles)
    loop.write_record(folder, reference, errors, decoded, count)

    edges = spicerun.read_wrdata(Path(folder) / "edges.data", ["ref", "feedback"])
    feedback = measure.edges(edges["time"], edges["feedback"], vdd / 2, "rise")
    feedback = feedback[(feedback > reference[0] - pll_deck.REFERENCE_PERIOD / 2)
                        & (feedback < reference[-1] + pll_deck.REFERENCE_PERIOD / 2)]
    counts = divider_counts(folder, vdd, feedback)

    loop.report(errors, decoded, count, args.cycles)
    print("oscillator edges between feedback edges: " + " ".join(str(value) for value in counts))

    count_ok = len(counts) == args.cycles - 1 and all(value == loop.RATIO for value in counts)
    supply = spicerun.read_wrdata(Path(folder) / "power.data", ["current"])
    power = measure.average_power(supply["time"], vdd, supply["current"], reference[0], reference[-1])
    if args.no_step:
        correction_ok = count_ok
    else:
        before = count[STEP_CYCLE]
        after = count[STEP_CYCLE + 3:]
        # the step makes the feedback early, so the word must fall and the error shrink
        sign_ok = decoded[STEP_CYCLE + 1] < 0 and np.min(after) < before
        shrink_ok = abs(errors[-1]) < abs(errors[STEP_CYCLE + 1])
        correction_ok = count_ok and sign_ok and shrink_ok
        print(f"step read as {decoded[STEP_CYCLE + 1]} LSB, fine count {int(before)} before, "
              f"lowest {int(np.min(after))} after, error {errors[STEP_CYCLE + 1] * 1e12:.2f} ps then "
              f"{errors[-1] * 1e12:.2f} ps")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"divider_count_ok = {int(count_ok)}")
    print(f"correction_ok = {int(correction_ok)}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, cosim.CosimError,
            OSError, ValueError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
