"""Cases of the logic bench, each closed around the plant model and checked against written limits."""
import math

import cocotb

import analysis
from harness import BAND, CTRL, GAIN, PHASE, STATUS, TRIM, Bench, Case, ctrl_word
from model import dco, loop, parameters, tdc
from model import plant as plant_model

# LIMITS
START_LIMIT = 750             # reference cycles, 3 us
RELOCK_LIMIT = 125            # 0.5 us
RATIO_LIMIT = 96
LOR_LIMIT = 3                 # reference periods from the first missing edge
RETURN_CYCLES = 16
HANDOVER_LIMIT = 8            # locked to sel, four cycles of hand-over and the flag's latency
GAIN_TOLERANCE = 0.10
SETTLED_PHASE_PS = 10.0       # largest |phase| over 16 cycles once locked, noiseless plant

SATURATING_SCALE = 5.5
SELECT = 2                    # N = 16 unless a case says otherwise
FINE_UNITS = 48
STATE_NAMES = ("idle", "bias", "search", "acquire", "trim", "ramp", "handover", "locked",
               "relock", "holdover", "fail", "preset")


# PLANT

def make_plant(seed=1, noise=0.0, fine_unit_scale=1.0, corner="typical", ring_phase=0.0, **figures):
    """Plant from a corner table, with the fine unit scaled and any table figure replaced."""
    params = parameters.load(corner)
    params.update(figures)
    params["fine_unit_mhz"] *= fine_unit_scale
    return plant_model.Plant(params, seed=seed, noise=noise, ring_phase=ring_phase)


def target_hz(select):
    return analysis.ratio_of(select) * analysis.REFERENCE_HZ


def band_frequency(plant, coarse, fine_count):
    return plant.law.frequency(coarse, fine_count) * plant.multiplier


def fine_step(plant, coarse, fine_count):
    return plant.law.fine_step(coarse, fine_count) * plant.multiplier


def true_gain(plant, select, coarse, fine_count, word):
    """Loop gain K of the plant in fine LSB per fine unit per cycle."""
    params = plant.params
    lsb = params["stage_ps"] * 1e-12 / tdc.amplifier_gain(params, tdc.gain_code(word))
    return loop.loop_gain(analysis.ratio_of(select), fine_step(plant, coarse, fine_count),
                          band_frequency(plant, coarse, fine_count), lsb)


def gain_from_codes(alpha_code, rho_code):
    """Loop gains that the stored alpha and rho were computed for."""
    design = loop.gains(1.0)
    return design["alpha"] * loop.ALPHA_SCALE / alpha_code, design["rho"] * loop.RHO_SCALE / rho_code


# SEQUENCE HELPERS

def bench_case(body):
    """A cocotb test that records its checks, an error in the bench among them."""
    async def run(dut):
        case = Case(body.__name__, dut._log)
        Bench.opened.clear()
        try:
            await body(dut, case)
        except Exception as error:
            case.check(False, f"bench error {type(error).__name__}: {error}")
        bubbles = sum(bench.bubbles for bench in Bench.opened)
        case.check(not bubbles, f"{bubbles} fine words were not thermometer codes")
        case.finish()

    run.__name__ = run.__qualname__ = body.__name__
    return cocotb.test(run)


async def begin(dut, plant=None):
    bench = Bench(dut, plant or make_plant())
    await bench.start()
    return bench


def step_table(records):
    """Runs of sequencer state and ratio in work, with their lengths in cycles."""
    keys = [(record["state"], record["ratio"]) for record in records]
    parts = []
    for (state, ratio), _, length in analysis.runs(keys):
        name = STATE_NAMES[state] if state < len(STATE_NAMES) else f"state {state}"
        if name in ("search", "acquire", "trim", "ramp", "relock"):
            name += f" N{analysis.ratio_of(ratio) if ratio < 5 else ratio}"
        parts.append(f"{name} {length}")
    return ", ".join(parts)


async def start_up(bench, case, select=SELECT, label="start-up"):
    """Enable from idle and wait for cal_done and locked; cycles or None."""
    limit = START_LIMIT
    write = await bench.write(CTRL, ctrl_word(select=select))
    cycles = await bench.until(lambda record: record["cal_done"] and record["locked"], limit)
    records = bench.records[write["index"]:]
    case.detail(f"{label} steps: {step_table(records)}")
    if cycles is None:
        fail = any(record["cal_fail"] for record in records)
        case.check(False, f"{label} not locked within {limit} cycles" + (" (cal_fail)" if fail else ""))
        return None
    case.detail(f"{label}: locked after {cycles} cycles ({cycles * 4e-3:.2f} us)")
    early = [record["index"] for record in records[:cycles] if record["sel"]]
    case.check(not early, f"{label}: output left bypass before cal_done")
    handover = await bench.until(lambda record: record["sel"], HANDOVER_LIMIT)
    case.check(handover is not None or bench.records[-1]["sel"], f"{label}: sel not on the DCO after lock")
    return cycles


async def read_bands(bench):
    return [analysis.band_fields(await bench.read(BAND + index)) for index in range(5)]


def check_settled(bench, case, label, cycles=16, limit=SETTLED_PHASE_PS):
    # The newest record's conversion is still 1.2 ns away.
    phases = [record["phase_ps"] for record in bench.records[-cycles - 1:-1]]
    if any(phase is None for phase in phases):
        case.check(False, f"{label}: a feedback edge was missing in the last {cycles} cycles")
        return None
    worst = max(abs(phase) for phase in phases)
    case.check(worst <= limit, f"{label}: |phase| reached {worst:.1f} ps in the last {cycles} cycles")
    return worst


# 1 LOCK FROM RESET

@bench_case
async def lock_from_reset(dut, case):
    bench = await begin(dut)
    cycles = await start_up(bench, case)
    if cycles is not None:
        case.figure("start_up_cycles", cycles)
        case.check(cycles <= START_LIMIT, f"locked after {cycles} cycles")
        case.check(not any(record["cal_fail"] for record in bench.records), "cal_fail raised")
        await bench.cycles(24)
        check_settled(bench, case, "after hand-over")
        bands = await read_bands(bench)
        for select, (coarse, word) in enumerate(bands):
            low = band_frequency(bench.plant, coarse, 0)
            high = band_frequency(bench.plant, coarse, FINE_UNITS)
            target = target_hz(select)
            unit = fine_step(bench.plant, coarse, word)
            error = (band_frequency(bench.plant, coarse, word) - target) / unit
            case.detail(f"N{analysis.ratio_of(select)}: band {coarse}, word {word:.3f}, "
                        f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz, stored word off by {error:+.2f} units")
            case.check(low <= target <= high, f"N{analysis.ratio_of(select)} target outside band {coarse}")
            case.check(abs(error) <= 1.5, f"N{analysis.ratio_of(select)} stored word {error:+.2f} units off")
        case.note(f"locked after {cycles} cycles")


# 2 RELOCK FOR EVERY CHANGE OF N

async def change_ratio(bench, case, select, label):
    """Write a new ratio in lock and check bypass, M, codes, lock and hand-over; relock cycles or None."""
    bands = await read_bands(bench)
    old_coarse = bench.records[-1]["coarse"]
    write = await bench.write(CTRL, ctrl_word(select=select))
    start_time = bench.now()
    written = write["index"]
    cycles = await bench.until(lambda record: record["locked"] and record["sel"], RELOCK_LIMIT + HANDOVER_LIMIT)
    records = bench.records[written:]
    locked_at = analysis.first_index([record["locked"] for record in records], 1)
    after = bench.records[written + 1] if len(bench.records) > written + 1 else records[0]

    # locked falls at the write (G17)
    case.check(not write["locked"] or not after["locked"], f"{label}: locked still high after the write")

    # bypass first, then M on a falling edge, then codes on the next rising edge (R1)
    sel_fall = [time for time, value in bench.changes_of("sel", start_time - 4e-9) if value == 0]
    m_change = bench.changes_of("m", start_time - 4e-9)
    if not case.check(sel_fall and m_change, f"{label}: no bypass or no change of M"):
        return None
    bypass_time, (m_time, m_value) = sel_fall[0], m_change[0]
    case.check(bypass_time < m_time, f"{label}: M changed before the output went to bypass")
    phase_in_cycle = (m_time / 4e-9) % 1.0
    case.check(abs(phase_in_cycle - 0.5) < 0.01, f"{label}: M changed {phase_in_cycle * 4:.2f} ns into a cycle")
    case.check(m_value == analysis.ratio_of(select) // 2, f"{label}: M is {m_value}")
    stored_coarse, stored_word = bands[select]
    before = [record for record in records if record["time"] is not None and record["time"] < m_time]
    next_edge = [record for record in records if record["time"] is not None and record["time"] > m_time]
    case.check(all(record["coarse"] == old_coarse for record in before),
               f"{label}: coarse moved before M was launched")
    if next_edge:
        first = next_edge[0]
        case.check(first["coarse"] == stored_coarse,
                   f"{label}: coarse {first['coarse']} on the edge after M, stored {stored_coarse}")
        case.check(abs(first["fine_count"] - stored_word) <= 1.5,
                   f"{label}: fine count {first['fine_count']} on the edge after M, stored {stored_word:.2f}")

    # bypass held until lock
    if locked_at is None:
        case.check(False, f"{label}: no relock within {RELOCK_LIMIT} cycles")
        return None
    early = [record for record in records[1:locked_at] if record["sel"]]
    case.check(not early, f"{label}: output back on the DCO before lock")
    case.check(locked_at <= RELOCK_LIMIT, f"{label}: relock took {locked_at} cycles")
    case.check(cycles is not None, f"{label}: no hand-over to the DCO after lock")
    return locked_at


@bench_case
async def relock_all_ratio_changes(dut, case):
    bench = await begin(dut)
    tour = analysis.ratio_tour()
    if await start_up(bench, case, select=tour[0]) is not None:
        await bench.cycles(16)
        worst = 0
        for old, new in zip(tour, tour[1:]):
            label = f"N{analysis.ratio_of(old)} to N{analysis.ratio_of(new)}"
            cycles = await change_ratio(bench, case, new, label)
            case.detail(f"{label}: relock {cycles} cycles" if cycles else f"{label}: no relock")
            if cycles is None:
                break
            worst = max(worst, cycles)
            await bench.cycles(16)
            check_settled(bench, case, label)
        else:
            case.figure("relock_cycles_max", worst)
        case.note(f"longest relock {worst} cycles")


# 3 A BAND THAT NO CODE REACHES

@bench_case
async def unreachable_band(dut, case):
    plant = make_plant()
    # 5.0 GHz then lies 3 % above the top of code 127
    plant.place(target_hz(4) / 1.03, 127, FINE_UNITS)
    bench = await begin(dut, plant)
    write = await bench.write(CTRL, ctrl_word(select=SELECT))
    cycles = await bench.until(lambda record: record["cal_fail"] or (record["cal_done"] and record["locked"]),
                               START_LIMIT)
    records = bench.records[write["index"]:]
    case.detail(f"steps: {step_table(records)}")
    if case.check(cycles is not None, f"neither cal_fail nor lock within {START_LIMIT} cycles"):
        final = bench.records[-1]
        case.check(final["cal_fail"] and not final["cal_done"], "calibration ended in lock, not cal_fail")
        in_work = analysis.first_index([record["ratio"] == 4 and record["state"] in (2, 3) for record in records])
        if in_work is not None:
            spent = cycles - in_work
            case.detail(f"cal_fail after {cycles} cycles, {spent} cycles after N20 came into work")
            case.check(spent <= RATIO_LIMIT, f"N20 took {spent} cycles to fail")
        else:
            case.check(False, "N20 never came into work")
    await bench.cycles(100)
    tail = bench.records[write["index"]:]
    case.check(not any(record["sel"] for record in tail), "output left bypass")
    case.check(bench.records[-1]["cal_fail"] and not bench.records[-1]["locked"], "cal_fail did not hold")
    case.note(f"cal_fail after {cycles} cycles")


# 4 BANDS AT BOTH ENDS OF THE COARSE RANGE

@bench_case
async def bands_at_range_ends(dut, case):
    # Frequency rises with the code, so 5.0 GHz meets the top band and 3.0 GHz the bottom one.
    for select, coarse, fine_count in ((4, 127, FINE_UNITS - 20), (0, 0, 20)):
        label = f"N{analysis.ratio_of(select)} at band {coarse} fine {fine_count}"
        plant = make_plant()
        plant.place(target_hz(select), coarse, fine_count)
        bench = await begin(dut, plant)
        cycles = await start_up(bench, case, label=label)
        case.check(not any(record["cal_fail"] for record in bench.records), f"{label}: cal_fail raised")
        if cycles is not None:
            stored, word = (await read_bands(bench))[select]
            case.detail(f"{label}: stored band {stored}, word {word:.3f}")
            case.check(stored == coarse, f"{label}: stored band {stored}")
        await bench.close()


# 5 LOSS OF REFERENCE

async def reference_outage(bench, case, label, level, cycles=10):
    """Stop the reference; returns (periods to lor, records of the outage)."""
    bench.stop_reference(level)
    start = len(bench.records)
    await bench.cycles(cycles)
    rises = [time for time, value in bench.changes_of("lor") if value == 1 and time >= (bench.first_missing or 0)]
    outage = bench.records[start:]
    if bench.first_missing is None or not rises:
        case.check(False, f"{label}: lor not raised")
        return None, outage
    periods = round((rises[0] - bench.first_missing) / analysis.REFERENCE_PERIOD, 6)
    case.detail(f"{label}: lor {periods:.2f} periods after the first missing edge")
    case.check(periods <= LOR_LIMIT, f"{label}: lor after {periods:.2f} periods")
    return periods, outage


@bench_case
async def reference_loss(dut, case):
    bench = await begin(dut)
    if await start_up(bench, case) is None:
        return
    await bench.cycles(16)

    # in lock, stuck low and stuck high
    for level in (0, 1):
        label = f"in lock, reference stuck {'high' if level else 'low'}"
        held = bench.records[-1]
        held_integral = int(dut.integral.value)
        _, outage = await reference_outage(bench, case, label, level)
        lor_up = [record for record in outage if record["lor"]]
        case.check(all(not record["locked"] for record in lor_up), f"{label}: locked high beside lor")
        case.check(all(record["sel"] and record["mux_rst_n"] for record in outage), f"{label}: output left the DCO")
        case.check(all(record["coarse"] == held["coarse"] for record in outage), f"{label}: coarse code moved")
        bench.restart_reference()
        back = len(bench.records)
        await bench.cycles(RETURN_CYCLES)
        returned = bench.records[back:]
        moved = abs(int(dut.integral.value) - held_integral) / 4096
        case.check(moved < 0.5, f"{label}: integrator moved {moved:.2f} units while the reference came back")
        case.check(all(record["coarse"] == held["coarse"] for record in returned),
                   f"{label}: coarse code moved while the reference came back")
        cycles = await bench.until(lambda record: record["locked"] and record["sel"], RELOCK_LIMIT + HANDOVER_LIMIT)
        case.detail(f"{label}: locked {None if cycles is None else cycles + RETURN_CYCLES} cycles after the reference returned")
        case.check(cycles is not None, f"{label}: no relock after the reference returned")
        await bench.cycles(16)

    # on bypass, during a relock
    label = "on bypass, reference stuck high"
    await bench.write(CTRL, ctrl_word(select=0))
    await bench.until(lambda record: not record["sel"], 4)
    await bench.cycles(4)
    _, outage = await reference_outage(bench, case, label, 1)
    case.check(all(record["mux_rst_n"] for record in outage), f"{label}: output held low with settled codes")
    bench.restart_reference()
    cycles = await bench.until(lambda record: record["locked"] and record["sel"],
                               RETURN_CYCLES + RELOCK_LIMIT + HANDOVER_LIMIT)
    case.detail(f"{label}: locked {cycles} cycles after the reference returned")
    case.check(cycles is not None, f"{label}: no relock after the reference returned")
    await bench.cycles(16)

    # during a recalibration
    label = "in recalibration, reference stuck low"
    await bench.write(CTRL, ctrl_word(select=0, recalibrate=1))
    found = await bench.until(lambda record: record["state"] == 2, 200)
    case.check(found is not None, f"{label}: search never started")
    await bench.cycles(6)
    _, outage = await reference_outage(bench, case, label, 0)
    lor_up = [record for record in outage if record["lor"]]
    case.check(lor_up and all(not record["mux_rst_n"] for record in lor_up),
               f"{label}: output not held low while lor was high")
    bench.restart_reference()
    cycles = await bench.until(lambda record: record["cal_done"] and record["locked"], RETURN_CYCLES + START_LIMIT)
    case.detail(f"{label}: locked {cycles} cycles after the reference returned")
    case.check(cycles is not None, f"{label}: recalibration did not lock after the reference returned")
    case.check(bench.records[-1]["mux_rst_n"], f"{label}: output still held low")


# 6 SLOW FEEDBACK CLOCK WITH A HEALTHY REFERENCE

@bench_case
async def slow_feedback_clock(dut, case):
    bench = await begin(dut)
    await bench.write(CTRL, ctrl_word(select=4))
    await bench.cycles(8)
    for frequency in (167e6, 143e6, 125e6, 111e6, 100e6, 55e6):
        bench.divider_override = frequency
        start = bench.now()
        await bench.cycles(40)
        raised = [time for time, value in bench.changes_of("lor", start) if value]
        case.check(not raised and not bench.records[-1]["lor"], f"lor raised at {frequency / 1e6:.0f} MHz")
        case.detail(f"clk_div {frequency / 1e6:.0f} MHz for 40 cycles: lor {'raised' if raised else 'low'}")
    bench.divider_override = None


# 7 GAIN RAMP

async def check_gains(bench, case, label, selects):
    # The requirement is on the measured K. The codes round it to at most 8
    # bits, which is 10 % at the smallest alpha, so their error is printed
    # beside it and not judged.
    gain_setting = bench.records[-1]["g"]
    bands = await read_bands(bench)
    for select in selects:
        ratio = analysis.ratio_of(select)
        word = await bench.read(GAIN + select)
        alpha_code, rho_code = word >> 8, word & 0xFF
        coarse, fine_word = bands[select]
        true = true_gain(bench.plant, select, coarse, fine_word, gain_setting)
        if not case.check(alpha_code and rho_code, f"{label} N{ratio}: zero gain code"):
            continue
        from_alpha, from_rho = gain_from_codes(alpha_code, rho_code)
        code_errors = [analysis.relative_error(value, true) for value in (from_alpha, from_rho)]
        slope_sum, step = bench.ramp_slopes.get(select, (0, 0))
        if not case.check(slope_sum > 0 and step > 0, f"{label} N{ratio}: no ramp measurement"):
            continue
        measured = 4 * slope_sum / (7 * step)
        error = analysis.relative_error(measured, true)
        case.detail(f"{label} N{ratio}: true K {true:.3f}, measured {measured:.3f} ({error:+.1%}), "
                    f"alpha {alpha_code} gives {code_errors[0]:+.1%}, rho {rho_code} gives {code_errors[1]:+.1%}")
        case.check(abs(error) <= GAIN_TOLERANCE, f"{label} N{ratio}: measured gain off by {error:+.1%}")


@bench_case
async def gain_ramp(dut, case):
    # word placed 8 units below the top of its band
    plant = make_plant()
    coarse = plant.law.band(target_hz(SELECT), FINE_UNITS - 8)
    plant.place(target_hz(SELECT), coarse, FINE_UNITS - 8)
    bench = await begin(dut, plant)
    if await start_up(bench, case, label="word near an end") is not None:
        stored, word = (await read_bands(bench))[SELECT]
        margin = min(word, FINE_UNITS - word)
        case.detail(f"N16 settled at band {stored}, word {word:.3f}, {margin:.1f} units from an end")
        case.check(abs(margin - 8) <= 2.5, f"N16 word settled {margin:.1f} units from an end, not about 8")
        await check_gains(bench, case, "word near an end", range(5))
    await bench.close()

    # A fine unit 5.5 times the corner's puts K at 7.5 (N12) to 12.5 (N20), so a
    # ramp of 2 units runs 60 to 100 LSB, past the converter's 52, and one of 1 unit
    # stays inside. The stored gains are set for that K first, or acquisition would
    # not be stable.
    plant = make_plant(fine_unit_scale=SATURATING_SCALE)
    bench = await begin(dut, plant)
    design = loop.gains(1.0)
    for select in range(5):
        true = true_gain(plant, select, plant.law.band(target_hz(select)), FINE_UNITS / 2, 0b0010)
        alpha_code = max(1, round(design["alpha"] * loop.ALPHA_SCALE / true))
        rho_code = max(1, round(design["rho"] * loop.RHO_SCALE / true))
        await bench.write(GAIN + select, alpha_code << 8 | rho_code)
    if await start_up(bench, case, label="saturating ramp") is not None:
        await check_gains(bench, case, "saturating ramp", range(5))


# 8 HALF-CHANGED DIVIDER STATES

def pattern_text(pattern):
    return "".join(str(pattern >> bit & 1) for bit in range(5))


@bench_case
async def half_changed_divider_states(dut, case):
    bench = await begin(dut)
    for modulus in (7, 9):
        await bench.write(CTRL, ctrl_word(select=modulus - 6, preset=1))
        await bench.cycles(4)
        patterns = analysis.johnson_patterns(modulus)
        for position, pattern in enumerate(patterns):
            bench.state_override = pattern
            await bench.cycles(4)
            decoded = int(dut.extension.sampled_position.value)
            case.check(decoded == position, f"M{modulus}: {pattern_text(pattern)} decoded as {decoded}, not {position}")
        for pattern, before, after in analysis.half_changed_patterns(modulus):
            bench.state_override = pattern
            await bench.cycles(4)
            decoded = int(dut.extension.sampled_position.value)
            case.detail(f"M{modulus}: half-changed {pattern_text(pattern)} (s0 first) decoded as position {decoded}")
            case.check(analysis.is_neighbour(decoded, before, after, modulus),
                       f"M{modulus}: {pattern_text(pattern)} decoded as {decoded}, not {before} or {after}")
        bench.state_override = None
        await bench.write(CTRL, 0)
        await bench.cycles(4)


# 9 SUPPLY AND TEMPERATURE RAMPS IN LOCK

# The drift is compressed to a fractional frequency of 1e-5 a cycle (2.5 % a
# microsecond), which the calibrated loop follows about 10 LSB behind.
DRIFT_RATE = 1e-5
SUPPLY_POINTS = [(0.0, 25.0), (0.05, 25.0), (-0.05, 25.0), (0.0, 25.0)]
TEMPERATURE_POINTS = [(0.0, 25.0), (0.0, 125.0), (0.0, -40.0), (0.0, 25.0)]


async def ramp(bench, case, label, points):
    """Drift through (supply fraction, temperature) points in lock; returns (tracking steps, steps whose
    integrator move missed the code's edge)."""
    records_start = len(bench.records)
    integrals = {}
    total = 0
    for (supply_a, temp_a), (supply_b, temp_b) in zip(points, points[1:]):
        change = abs(dco.drift(bench.plant.params, supply_b, temp_b) - dco.drift(bench.plant.params, supply_a, temp_a))
        cycles = max(1, math.ceil(change / DRIFT_RATE))
        total += cycles
        for index in range(cycles):
            share = (index + 1) / cycles
            bench.drift(supply_a + share * (supply_b - supply_a), temp_a + share * (temp_b - temp_a))
            record = await bench.cycle()
            integrals[record["index"]] = int(bench.dut.integral.value) / 4096
    await bench.cycles(2)
    records = bench.records[records_start:-2]
    lost = sum(1 for record in records if not record["locked"])
    case.check(not lost, f"{label}: locked low for {lost} of {len(records)} cycles")
    steps = [index for index in range(1, len(records)) if records[index]["coarse"] != records[index - 1]["coarse"]]
    case.detail(f"{label}: {total} cycles ({total * 4e-3:.1f} us), {len(steps)} tracking steps")
    late = 0
    for number, index in enumerate(steps):
        record, previous = records[index], records[index - 1]
        window = records[index:index + 40]
        worst = max((abs(entry["phase_ps"]) for entry in window if entry["phase_ps"] is not None), default=math.nan)
        moved = integrals.get(record["index"], math.nan) - integrals.get(previous["index"], math.nan)
        direction = record["coarse"] - previous["coarse"]
        case.detail(f"{label} step {number + 1}: band {previous['coarse']} to {record['coarse']}, "
                    f"integrator {moved:+.2f} units on the same edge, largest phase in 40 cycles {worst:.1f} ps")
        on_edge = direction * moved < -8
        late += not on_edge
        case.check(on_edge, f"{label} step {number + 1}: integrator moved {moved:+.2f} units with the code")
    case.check(steps, f"{label}: no tracking step")
    return len(steps), late


@bench_case
async def drift_ramps(dut, case):
    bench = await begin(dut)
    if await start_up(bench, case) is not None:
        await bench.cycles(16)
        supply, supply_late = await ramp(bench, case, "supply", SUPPLY_POINTS)
        temperature, temperature_late = await ramp(bench, case, "temperature", TEMPERATURE_POINTS)
        if supply and temperature:
            case.figure("tracking_steps_late", supply_late + temperature_late)
        case.note(f"{supply} supply and {temperature} temperature tracking steps")


# 10 WRITE OF N AFTER A TEMPERATURE RAMP

@bench_case
async def ratio_change_after_drift(dut, case):
    bench = await begin(dut)
    if await start_up(bench, case) is not None:
        await bench.cycles(16)
        await ramp(bench, case, "40 C", [(0.0, 25.0), (0.0, 65.0)])
        bands = await read_bands(bench)
        for select in range(5):
            coarse, word = bands[select]
            error = (band_frequency(bench.plant, coarse, word) - target_hz(select)) / fine_step(bench.plant, coarse, word)
            case.detail(f"N{analysis.ratio_of(select)} after 40 C: stored band {coarse}, word {word:.3f}, "
                        f"{error:+.1f} units from the target")
        for old, new in ((SELECT, 4), (4, 0)):
            label = f"N{analysis.ratio_of(old)} to N{analysis.ratio_of(new)} after 40 C"
            cycles = await change_ratio(bench, case, new, label)
            case.detail(f"{label}: relock {cycles} cycles")
            if cycles is None:
                break
            await bench.cycles(16)


# 11 REGISTER PORT

@bench_case
async def register_port(dut, case):
    bench = await begin(dut)
    values = await bench.read_all()
    expected = {CTRL: 0, TRIM: 0b0010, 14: 0, 15: 0}
    for select in range(5):
        expected[BAND + select] = 64 << 9 | 24 * 8
    for address, value in expected.items():
        case.check(values[address] == value, f"address {address} reads {values[address]:#06x} after reset, not {value:#06x}")
    for select, ratio in enumerate(analysis.RATIOS):
        alpha_code, rho_code = values[GAIN + select] >> 8, values[GAIN + select] & 0xFF
        alpha_ok = alpha_code in (math.floor(12 * 16 / ratio), round(12 * 16 / ratio))
        rho_ok = rho_code in (math.floor(20 * 16 / ratio), round(20 * 16 / ratio))
        case.check(alpha_ok and rho_ok, f"GAIN{select} resets to {alpha_code}/{rho_code}")

    # writable registers read back
    pattern = {BAND + index: 0x1234 + 0x1111 * index for index in range(5)}
    pattern.update({GAIN + index: 0x0A10 + 0x0101 * index for index in range(5)})
    pattern[TRIM] = 0b0011
    pattern[CTRL] = ctrl_word(enable=0, select=3, bypass=1, hold=1)
    for address, value in pattern.items():
        await bench.write(address, value)
    values = await bench.read_all()
    for address, value in pattern.items():
        case.check(values[address] == value, f"address {address} reads {values[address]:#06x} after writing {value:#06x}")

    # read-only and unmapped addresses
    before = await bench.read_all()
    pins = {pin: int(getattr(dut, pin).value) for pin in ("coarse", "fine", "m", "g", "sel", "cal")}
    for address in (STATUS, PHASE, 14, 15):
        await bench.write(address, 0xFFFF)
    await bench.cycles(2)
    after = await bench.read_all()
    changed = [address for address in range(16) if after[address] != before[address]]
    case.check(not changed, f"writes to read-only or unmapped addresses changed {changed}")
    case.check(after[14] == 0 and after[15] == 0, "unmapped addresses read non-zero")
    moved = [pin for pin, value in pins.items() if int(getattr(dut, pin).value) != value]
    case.check(not moved, f"writes to read-only or unmapped addresses moved {moved}")

    # recalibrate reads zero
    await bench.write(CTRL, ctrl_word(enable=0, select=1, recalibrate=1))
    value = await bench.read(CTRL)
    case.check(value == ctrl_word(enable=0, select=1), f"CTRL reads {value:#06x} after a recalibrate write")


# 12 LOCK IN NOISE

@bench_case
async def lock_in_noise(dut, case):
    bench = await begin(dut, make_plant(seed=12, noise=1.0))
    cycles = await start_up(bench, case)
    if cycles is not None:
        await bench.cycles(400)
        tail = bench.records[-400:]
        drops = sum(1 for previous, record in zip(tail, tail[1:]) if previous["locked"] and not record["locked"])
        phases = [record["phase_ps"] for record in tail if record["phase_ps"] is not None]
        rms = math.sqrt(sum(phase * phase for phase in phases) / len(phases))
        case.detail(f"phase noise {bench.plant.params['phase_noise_dbc']} dBc/Hz: locked after {cycles} cycles, "
                    f"{rms:.2f} ps rms at the converter over 400 cycles, {drops} drops of locked")
        case.check(drops == 0 and tail[-1]["locked"], f"locked dropped {drops} times in 400 cycles")
        case.note(f"locked after {cycles} cycles, {rms:.2f} ps rms")


# 13 START-UP ACROSS OSCILLATOR SPREAD

# The fine unit in hertz spreads from 0.61 to 1.65 times typical over the
# corners, and the coarse step with it, so start-up must not depend on the
# typical figures the sequencer's estimate is built on.
SPREAD_PLANTS = (("slow corner table", "slow", 1.0), ("fast corner table", "fast", 1.0),
                 ("fine unit 0.8 times typical", "typical", 0.8),
                 ("fine unit 1.25 times typical", "typical", 1.25))


@bench_case
async def start_up_across_plants(dut, case):
    locked = 0
    for label, corner, scale in SPREAD_PLANTS:
        bench = await begin(dut, make_plant(fine_unit_scale=scale, corner=corner))
        cycles = await start_up(bench, case, label=label)
        case.check(not any(record["cal_fail"] for record in bench.records), f"{label}: cal_fail raised")
        if cycles is not None:
            locked += 1
            await bench.cycles(24)
            check_settled(bench, case, label)
        await bench.close()
    case.note(f"{locked} of {len(SPREAD_PLANTS)} plants locked")


# 14 GAIN TRIM

# Each plant's cal pair reads one stage and zero stage mid-bin at gain code 8,
# and the code whose amplifier gain lies nearest 8 fine steps a stage is the
# one the trim must keep.
TRIM_PLANTS = ((8.19, 1, 9), (7.2, 1, 8), (9.0, 1, 10))     # gain at code 8, zero and one-stage readings
TRIM_STATE = 4


def nearest_code(params):
    return min(range(6, 11), key=lambda code: abs(tdc.amplifier_gain(params, code) - 8))


# With the cal zero near fine code 1, a one-stage reading at the fine line's
# top still shows that its code reads above 8. In this plant the last pair
# spans a long stage and clips from code 8 up, and a trim that dropped the
# clipped readings would keep code 9 instead of 8.
CLIPPED_TRIM_PLANT = (7.72, 1, (8, 8, 9, 11))   # gain at code 8, zero and one-stage readings


async def trim_plant(dut, case, gain, zero, ones):
    plant = make_plant(tdc_gain=gain, cal_zero_stage=[zero] * 4, cal_one_stage=list(ones))
    label = f"amplifier gain {gain} at code 8, one-stage readings {'/'.join(map(str, ones))}"
    expected = nearest_code(plant.params)
    bench = await begin(dut, plant)
    write = await bench.write(CTRL, ctrl_word(select=SELECT))
    started = await bench.until(lambda record: record["state"] == TRIM_STATE, 300)
    ended = None
    if started is not None:
        ended = await bench.until(lambda record: record["state"] != TRIM_STATE, 120)
    case.detail(f"{label} steps: {step_table(bench.records[write['index']:])}")
    if case.check(ended is not None, f"{label}: the trim did not run"):
        await bench.cycles(2)             # the register takes trim_write on the next edge
        trim = await bench.read(TRIM)
        word = int(dut.g.value)
        code = tdc.gain_code(trim)
        case.detail(f"{label}: trim kept code {code} (TRIM {trim:04b}, g {word:04b}), nearest 8 steps is {expected}")
        case.check(code == expected, f"{label}: trim kept code {code}, not {expected}")
        case.check(word == trim, f"{label}: the converter runs at g {word:04b}, not the trimmed {trim:04b}")
    await bench.close()


@bench_case
async def gain_trim(dut, case):
    for gain, zero, one in TRIM_PLANTS:
        await trim_plant(dut, case, gain, zero, [one] * 4)


@bench_case
async def gain_trim_clipped(dut, case):
    await trim_plant(dut, case, *CLIPPED_TRIM_PLANT)


# 15 START-UP AT EVERY RING PHASE

# A divider that restarts on a running ring takes its first clock from
# wherever the ring happens to be, so each corner table starts up at eight
# ring phases spread over one div2 cycle.
RING_PHASES = 8


@bench_case
async def start_up_ring_phases(dut, case):
    for corner in ("typical", "slow", "fast"):
        results = []
        for index in range(RING_PHASES):
            label = f"{corner} table, ring phase {index}/{RING_PHASES}"
            bench = await begin(dut, make_plant(corner=corner, ring_phase=index / RING_PHASES))
            cycles = await start_up(bench, case, label=label)
            failed = any(record["cal_fail"] for record in bench.records)
            case.check(not failed, f"{label}: cal_fail raised")
            results.append("cal_fail" if failed else str(cycles))
            await bench.close()
        case.detail(f"{corner} table, start-up cycles at each ring phase: {', '.join(results)}")


# 16 START-UP WITH THE RESTART LAG OFF ITS LINE

# The fast corner table's restart lag moved 50 ps either way from the line
# that the divider bench fits.
LAG_OFFSETS_PS = (-50.0, 50.0)


@bench_case
async def start_up_restart_lag(dut, case):
    line = parameters.load("fast")["restart_delay_ps"]
    for offset in LAG_OFFSETS_PS:
        label = f"fast table, restart lag {offset:+.0f} ps"
        bench = await begin(dut, make_plant(corner="fast", restart_delay_ps=line + offset))
        cycles = await start_up(bench, case, label=label)
        case.check(not any(record["cal_fail"] for record in bench.records), f"{label}: cal_fail raised")
        if cycles is not None:
            await bench.cycles(24)
            check_settled(bench, case, label)
        await bench.close()
