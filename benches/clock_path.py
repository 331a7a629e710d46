#!/usr/bin/env python3
"""Clock mux and driver bench: switches, loss of reference, duty cycle and power."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from divider import (BenchError, clock_source, edges_pwl, increasing,  # noqa: E402
                     level_pwl, supply_pwl)

CELLS = ("ref_buf", "code_inv", "clk_mux", "clk_driver")
REF_PERIOD = 4e-9
REF_START = 0.3e-9
DCO_START = 0.25e-9
RESET_RELEASE = 1.0e-9
MAX_STEP = 3e-12  # 67 points a 5 GHz period


# STIMULUS

def reference_edges(stop, stalls=()):
    """250 MHz edges with the clock held through each (begin, end) stall."""
    edges = []
    time = REF_START
    rising = True
    while time < stop:
        if not any(begin <= time < end for begin, end in stalls):
            edges.append((time, rising))
            rising = not rising
        time += REF_PERIOD / 2
    return edges


def control(name, changes, initial="0"):
    return f"""v{name} {name}_src 0 pwl({level_pwl(changes, initial)})
r{name} {name}_src {name}_pad {{1k*rspread}}
c{name} {name}_pad 0 {{10f*cspread}}
x{name}a vdd 0 {name}_pad {name}_b code_inv
x{name}b vdd 0 {name}_b {name} code_inv"""


def deck(name, header, netlist, frequency, reference, sel, lor, stop, max_step):
    data = f"{name}.dat"
    folder = spicerun.run_folder(name)
    spicerun.run(netlist_text(name, header, netlist, frequency, reference, sel, lor, stop, max_step),
                 folder, name)
    return increasing(spicerun.read_wrdata(folder / data,
                                           ["clk_dco", "clk_ref", "clk_out", "vdut", "idut"]))


def netlist_text(name, header, netlist, frequency, reference, sel, lor, stop, max_step):
    data = f"{name}.dat"
    return f"""clock path bench {name}
.include {header}
.include {netlist}

* SUPPLIES
vsup vdd 0 pwl({supply_pwl()})
vdut vdut 0 pwl({supply_pwl()})

* CLOCKS
{clock_source("dco", "dco_src", DCO_START, [(stop - DCO_START, frequency, frequency)])}
rdco dco_src dco_pad {{100*rspread}}
cdco dco_pad 0 {{10f*cspread}}
xdco vdd 0 dco_pad clk_dco ref_buf
vref ref_src 0 pwl({edges_pwl(reference)})
rref ref_src ref_pad {{100*rspread}}
cref ref_pad 0 {{10f*cspread}}
xref vdd 0 ref_pad clk_ref ref_buf

* CONTROLS
* Logic outputs reach the mux as in the assembly, through two code inverters.
{control("sel", sel)}
{control("lor", lor)}
{control("rst_n", [(RESET_RELEASE, "{vdd}")])}

* DEVICE UNDER TEST
xmux vdut 0 clk_dco clk_ref sel lor rst_n mux_out clk_mux
xdriver vdut 0 mux_out clk_out clk_driver
Cload clk_out 0 {{20f*cspread}}

* The kit's default chgtol leaves the step control idle.
.options method=trap chgtol=1e-17
.tran 1p {stop:.6e} 0 {max_step:.6e}
.control
run
wrdata {data} v(clk_dco) v(clk_ref) v(clk_out) v(vdut) i(vdut)
echo deck done
.endc
.end
"""


# ANALYSIS

def phases(wave, vdd, after):
    """High and low phases of clk_out at half supply, and runt pulses.

    A pulse that crosses a quarter of the supply but not the middle, or the
    middle but not three quarters, has no proper phase, so it is counted
    as a runt.
    """
    time, value = wave["time"], wave["clk_out"]
    crossings = {}
    for fraction in (0.25, 0.5, 0.75):
        both = np.sort(np.concatenate([measure.edges(time, value, fraction * vdd, "rise"),
                                       measure.edges(time, value, fraction * vdd, "fall")]))
        crossings[fraction] = both[both > after]
    counts = {fraction: edges.size for fraction, edges in crossings.items()}
    runts = max(counts.values()) - min(counts.values())
    middle = crossings[0.5]
    if middle.size < 3:
        raise BenchError("clk_out hardly toggles")
    return np.diff(middle), runts


def duty(wave, name, vdd, begin, end):
    time, value = wave["time"], wave[name]
    rise = measure.edges(time, value, vdd / 2, "rise")
    fall = measure.edges(time, value, vdd / 2, "fall")
    rise = rise[(rise > begin) & (rise < end)]
    if rise.size < 4:
        raise BenchError(f"{name} has {rise.size} rising edges in the duty window")
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        down = fall[(fall > start) & (fall < stop)]
        if down.size != 1:
            raise BenchError(f"{name} has {down.size} falling edges in one period")
        highs.append((down[0] - start) / (stop - start))
    return float(np.mean(highs))


# RUNS

def run_switch(header, netlist, vdd):
    """sel moved both ways, at four phases of the DCO and both levels of the reference."""
    frequency = 5e9
    dco_period = 1 / frequency
    stop = 52e-9
    moves = ((9.0e-9, "{vdd}", 0.1), (19.4e-9, "0", 0.35), (31.0e-9, "{vdd}", 0.6), (41.0e-9, "0", 0.85))
    changes = []
    for base, value, fraction in moves:
        cycle = np.floor((base - DCO_START) / dco_period)
        changes.append((DCO_START + (cycle + fraction) * dco_period, value))
    wave = deck("switch", header, netlist, frequency, reference_edges(stop),
                changes, [], stop, MAX_STEP)
    widths, runts = phases(wave, vdd, RESET_RELEASE)
    window = (16e-9, 19.3e-9)
    distortion = abs(duty(wave, "clk_out", vdd, *window) - duty(wave, "clk_dco", vdd, *window))
    return {"widths": widths, "runts": runts, "duty_distortion_pct": 100 * distortion}


def run_loss(header, netlist, vdd):
    """Reference stopped low, then high, on bypass, and then stopped while on the DCO."""
    frequency = 5e9
    stop = 62e-9
    stalls = [(10.4e-9, 20.3e-9), (32.4e-9, 42.3e-9), (52.4e-9, 62e-9)]
    reference = reference_edges(stop, stalls)
    levels = [next(rising for time, rising in reversed(reference) if time < begin)
              for begin, _ in stalls]
    if levels[0] or not levels[1]:
        raise BenchError("the reference stalls are not stuck low then high")

    # lor follows the last edge by 1.5 reference periods and drops 2 ns after the return
    lor = []
    for begin, end in stalls:
        last = max(time for time, _ in reference if time < begin)
        lor += [(last + 1.5 * REF_PERIOD, "{vdd}"), (end + 2e-9, "0")]
    sel = [(46.1e-9, "{vdd}")]
    wave = deck("loss", header, netlist, frequency, reference, sel, lor,
                stop, MAX_STEP)
    widths, runts = phases(wave, vdd, RESET_RELEASE)

    # the first two stalls must hold clk_out on the stopped reference, low then high
    for (assert_time, _), high in zip(lor[:4:2], (False, True)):
        level = np.interp(assert_time - 1e-9, wave["time"], wave["clk_out"])
        if (level > 0.75 * vdd) != high or 0.25 * vdd < level < 0.75 * vdd:
            raise BenchError(f"clk_out is at {level:.3f} V before lor at {assert_time:g} s")

    rise = measure.edges(wave["time"], wave["clk_out"], vdd / 2, "rise")
    for assert_time, _ in lor[::2]:
        moved = rise[(rise > assert_time) & (rise < assert_time + 2e-9)]
        if moved.size < 5:
            raise BenchError(f"clk_out did not move to the DCO after lor at {assert_time:g} s")
    return {"widths": widths, "runts": runts}


def run_power(header, netlist, vdd):
    """On the DCO at 4 GHz with 20 fF."""
    stop = 4e-9
    wave = deck("power", header, netlist, 4e9, reference_edges(stop),
                [(0.5e-9, "{vdd}")], [], stop, MAX_STEP)
    rise = measure.edges(wave["time"], wave["clk_out"], vdd / 2, "rise")
    rise = rise[rise > 2e-9]
    if rise.size < 5:
        raise BenchError("clk_out is not on the DCO in the power run")
    power = measure.average_power(wave["time"], vdd, wave["idut"], rise[0], rise[4])
    return {"mux_power_mw": 1e3 * power}


def main():
    header, netlist = spicerun.corner_files()
    spicerun.require_cells(netlist, CELLS)
    vdd = spicerun.supply_voltage(header)
    jobs = (run_loss, run_switch, run_power)
    results = spicerun.side_by_side(jobs, header, netlist, vdd)

    figures = {}
    widths = []
    runts = 0
    for result in results:
        if "widths" in result:
            widths.append(result.pop("widths"))
            runts += result.pop("runts")
        figures.update(result)
    shortest = float(np.min(np.concatenate(widths)))
    figures["min_phase_ps"] = 0.0 if runts else 1e12 * shortest
    figures["runt_pulses"] = runts
    spicerun.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError, measure.MeasurementError) as error:
        print(f"clock_path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
