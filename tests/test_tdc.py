import sys
from pathlib import Path

import numpy as np
import pytest
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc  # noqa: E402

PS = 1e-12


def staircase(edges_ps):
    """Code of an ideal converter whose code k begins at edges_ps[k]."""
    def code(time):
        return sum(1 for edge in edges_ps if time >= edge * PS)
    return code


def bisect(code, threshold, low, high, step, resolution):
    values = {low: code(low), high: code(high)}
    for _ in range(40):
        bracket = tdc.crossing(values, threshold, low, high)
        probe = tdc.next_probe(bracket, step, resolution, low, high)
        if probe is None:
            return tdc.edge_time(bracket)
        values[probe] = code(probe)
    raise AssertionError("bisection did not finish")


# CODE EDGES

def test_bisection_finds_a_known_edge():
    code = staircase([0.0, 1.5, 3.0, 4.2])
    edge = bisect(code, 3, -2 * PS, 8 * PS, 1.5 * PS, 0.05 * PS)
    assert edge == pytest.approx(3.0 * PS, abs=0.05 * PS)


def test_bisection_takes_the_first_crossing():
    values = {0.0: 0, 1 * PS: 1, 2 * PS: 0, 3 * PS: 1}
    assert tdc.crossing(values, 1, 0.0, 3 * PS) == (0.0, 1 * PS)


def test_missing_side_steps_outward_within_the_window():
    values = {2 * PS: 5}
    assert tdc.next_probe(tdc.crossing(values, 5, 0.0, 4 * PS), 1 * PS, 0.1 * PS, 0.0, 4 * PS) == pytest.approx(1 * PS)
    assert tdc.next_probe(tdc.crossing(values, 6, 0.0, 4 * PS), 1 * PS, 0.1 * PS, 0.0, 4 * PS) == pytest.approx(3 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.next_probe((None, 0.5 * PS), 1 * PS, 0.1 * PS, 0.0, 4 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.next_probe((None, None), 1 * PS, 0.1 * PS, 0.0, 4 * PS)


def test_resolved_bracket_gives_no_probe():
    assert tdc.next_probe((1.00 * PS, 1.05 * PS), 1 * PS, 0.1 * PS, 0.0, 4 * PS) is None
    with pytest.raises(tdc.BenchError):
        tdc.edge_time((None, 1 * PS))


# TRANSFER FIGURES

def test_fine_step_of_known_codes():
    assert tdc.fine_step(2 * PS, 10, 14 * PS, 18) == pytest.approx(1.5 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.fine_step(14 * PS, 18, 2 * PS, 10)
    with pytest.raises(tdc.BenchError):
        tdc.fine_step(14 * PS, 10, 2 * PS, 18)


def test_boundary_dnl_sign_and_size():
    # code 4 is 0.5 LSB wide before the boundary, code 5 is 2 LSB wide after it
    dnl = tdc.boundary_dnl(9.25 * PS, 10 * PS, 13 * PS, 4, 5, 1.5 * PS)
    assert dnl == pytest.approx([-0.5, 1.0])
    swapped = tdc.boundary_dnl(7 * PS, 10 * PS, 10.75 * PS, 4, 5, 1.5 * PS)
    assert swapped == pytest.approx([1.0, -0.5])


def test_boundary_dnl_of_one_code_across_the_boundary():
    assert tdc.boundary_dnl(8.5 * PS, 10 * PS, 12.25 * PS, 4, 4, 1.5 * PS) == pytest.approx([1.5])


def test_boundary_dnl_counts_skipped_codes():
    dnl = tdc.boundary_dnl(8.5 * PS, 10 * PS, 11.5 * PS, 4, 7, 1.5 * PS)
    assert dnl == pytest.approx([0.0, -1.0, -1.0, 0.0])


def test_boundary_dnl_rejects_a_falling_code_and_bad_input():
    with pytest.raises(tdc.BenchError):
        tdc.boundary_dnl(8.5 * PS, 10 * PS, 11.5 * PS, 5, 4, 1.5 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.boundary_dnl(8.5 * PS, 10 * PS, 11.5 * PS, 4, 5, 0.0)
    with pytest.raises(tdc.BenchError):
        tdc.boundary_dnl(10.5 * PS, 10 * PS, 11.5 * PS, 4, 5, 1.5 * PS)


def test_largest_magnitude_in_both_orders():
    assert tdc.largest_magnitude([0.2, -0.7]) == pytest.approx(0.7)
    assert tdc.largest_magnitude([-0.7, 0.2]) == pytest.approx(0.7)
    assert tdc.largest_magnitude([0.9, -0.3]) == pytest.approx(0.9)
    for bad in ([], [0.1, float("nan")]):
        with pytest.raises(tdc.BenchError):
            tdc.largest_magnitude(bad)


def test_zero_point_error():
    lsb = 1.5 * PS
    assert tdc.zero_point_error([-3 * PS, 0.0, 3 * PS], [-2, 0, 2], lsb) == pytest.approx(0.0)
    assert tdc.zero_point_error([-3 * PS, 0.0, 3 * PS], [-2, 0, 3], lsb) == pytest.approx(1.0)
    assert tdc.zero_point_error([-3 * PS, 0.0, 3 * PS], [-2, 0, 4], lsb) == pytest.approx(2.0)
    assert tdc.zero_point_error([-3 * PS, 0.0, 3 * PS], [-4, 0, 2], lsb) == pytest.approx(1.0)
    with pytest.raises(tdc.BenchError):
        tdc.zero_point_error([0.0, 3 * PS], [0], lsb)


# DECK

def test_logic_word_drives_the_ports_through_inverters():
    word = tdc.logic_word(True, 8, 0.7)
    assert word == {"cal": 0.0, "g3": 0.7, "g2": 0.7, "g1": 0.0, "g0": 0.7}
    word = tdc.logic_word(False, 7, 0.7)
    assert word == {"cal": 0.7, "g3": 0.7, "g2": 0.7, "g1": 0.7, "g0": 0.0}
    assert tdc.logic_word(False, 10, 0.7)["g2"] == 0.0
    assert tdc.logic_word(False, 10, 0.7)["g3"] == 0.7
    with pytest.raises(tdc.BenchError):
        tdc.logic_word(False, 11, 0.7)


# GAIN TRIM

def trim_codes(zero, one):
    codes = []
    for low, high in tdc.TRIM_PAIRS:
        codes += [(low, one), (high, zero)]
    return codes


def test_trim_reading_is_one_stage_minus_zero_stage():
    assert tdc.trim_reading(trim_codes(1, 9)) == pytest.approx(8.0)
    assert tdc.trim_reading(trim_codes(9, 1)) == pytest.approx(-8.0)


def test_cal_readings_split_zero_and_one_stage():
    codes = [(3, 9), (4, 1), (5, 8), (6, 2), (7, 9), (8, 1), (9, 10), (10, 0)]
    assert tdc.cal_readings(codes) == pytest.approx((1.0, 9.0))
    assert tdc.trim_reading(codes) == pytest.approx(8.0)
    assert tdc.cal_readings(trim_codes(9, 1)) == pytest.approx((9.0, 1.0))


def test_cal_readings_reject_a_wrong_tap_or_count():
    codes = trim_codes(1, 9)
    with pytest.raises(tdc.BenchError):
        tdc.cal_readings(codes + [(11, 1)])
    with pytest.raises(tdc.BenchError):
        tdc.cal_readings([])
    codes[1] = (codes[1][0] - 1, codes[1][1])
    with pytest.raises(tdc.BenchError):
        tdc.cal_readings(codes)


def test_trim_reading_rejects_a_wrong_tap_or_count():
    codes = trim_codes(1, 9)
    with pytest.raises(tdc.BenchError):
        tdc.trim_reading(codes[:-1])
    codes[2] = (codes[2][0] + 1, codes[2][1])
    with pytest.raises(tdc.BenchError):
        tdc.trim_reading(codes)


def test_trim_walks_towards_eight_and_keeps_the_nearer():
    assert tdc.next_trim_code({8: 7.5}) == 9
    assert tdc.next_trim_code({8: 8.5}) == 7
    assert tdc.next_trim_code({8: 7.5, 9: 7.75}) == 10
    assert tdc.next_trim_code({8: 7.5, 9: 8.25}) is None
    assert tdc.next_trim_code({8: 8.0}) is None
    assert tdc.chosen_trim_code({8: 7.5, 9: 8.25}) == 9
    assert tdc.chosen_trim_code({9: 8.25, 8: 7.5}) == 9
    assert tdc.chosen_trim_code({8: 8.75, 7: 7.75}) == 7
    assert tdc.chosen_trim_code({7: 7.75, 8: 8.25}) == 7


def test_trim_fails_without_a_bracket():
    readings = {8: 7.0, 9: 7.25, 10: 7.5}
    assert tdc.next_trim_code(readings) is None
    with pytest.raises(tdc.BenchError):
        tdc.chosen_trim_code(readings)


# SEARCH ON A MODEL CONVERTER

class ModelConverter:
    """Two-step converter with a 12 ps stage whose boundaries sit shift late,
    and a fine code that restarts at 1 on every coarse boundary."""

    stage = 12 * PS
    shift = 0.6 * PS

    def __init__(self, lsb):
        self.lsb = lsb
        self.decks = 0

    def code(self, dt):
        position = dt + 6.5 * self.stage - self.shift
        n = int(position // self.stage)
        m = int((position - n * self.stage) // self.lsb) + 1
        return n, m

    def codes(self, conversions, after=None):
        self.decks += 1
        return [self.code(dt) for dt, _, _ in conversions]


def searched(model):
    transfer = tdc.Transfer(12.3 * PS, 6)
    inputs = tdc.trim_inputs(transfer.stage, 6)
    for _ in range(2):
        conversions = [(dt, True, 8) for dt in inputs]
        conversions += [(dt, False, 8) for dt in transfer.boundary_probes()]
        transfer.add(conversions, model.codes(conversions))
    transfer.gain, transfer.lsb = 8, transfer.stage / 8
    return tdc.search(model, transfer)


def test_search_on_a_short_boundary_code():
    # 1.6 ps steps leave 0.8 ps of the stage to its last code: DNL -0.5, then 0
    model = ModelConverter(1.6 * PS)
    stage, lsb, dnl, found = searched(model)
    assert stage == pytest.approx(12 * PS, abs=0.2 * PS)
    assert lsb == pytest.approx(1.6 * PS, abs=0.05 * PS)
    boundary, start, end, (before, after) = found[7]
    assert boundary == pytest.approx(6.6 * PS, abs=0.2 * PS)
    assert after == before + 1
    assert dnl == pytest.approx([-0.5, 0.0] * 3, abs=0.13)
    assert model.decks <= 2 + tdc.SEARCH_ROUNDS


def test_search_on_a_code_across_the_boundary():
    # 1.4 ps steps: the 0.8 ps tail and the first 1.4 ps of the next stage read alike
    model = ModelConverter(1.4 * PS)
    stage, lsb, dnl, found = searched(model)
    assert lsb == pytest.approx(1.4 * PS, abs=0.05 * PS)
    _, _, _, (before, after) = found[9]
    assert after == before
    assert dnl == pytest.approx([2.2 / 1.4 - 1] * 3, abs=0.13)
    assert tdc.largest_magnitude(dnl) == pytest.approx(0.571, abs=0.13)


# CROSSING TIMES

def ramp_wave(times_ps, low=-50.0, high=200.0, step=0.5, vdd=0.7, rise=4.0):
    """Rising edges of rise ps crossing vdd/2 at each of times_ps."""
    time = np.arange(low, high, step)
    value = np.zeros_like(time)
    for crossing in times_ps:
        value = np.maximum(value, np.clip((time - crossing) / rise + 0.5, 0.0, 1.0) * vdd)
    return time * PS, value


def test_first_rise_in_a_window():
    time, value = ramp_wave([10.0])
    assert tdc.first_rise(time, value, 0.35, 0.0, 100 * PS) == pytest.approx(10 * PS)
    assert tdc.first_rise(time, value, 0.35, 20 * PS, 100 * PS) is None


def test_first_rise_rejects_garbled_data():
    time, value = ramp_wave([10.0])
    with pytest.raises(tdc.BenchError):
        tdc.first_rise(time[::-1], value, 0.35, 0.0, 100 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.first_rise(time, value[:-1], 0.35, 0.0, 100 * PS)
    broken = value.copy()
    broken[40] = np.nan
    with pytest.raises(tdc.BenchError):
        tdc.first_rise(time, broken, 0.35, 0.0, 100 * PS)


def test_crossing_times_name_a_missing_crossing():
    time, tap = ramp_wave([10.0])
    _, clock = ramp_wave([30.0])
    found = tdc.crossing_times(time, {"tap": tap, "clock": clock}, 0.35, 0.0, 100 * PS)
    assert found == pytest.approx({"tap": 10 * PS, "clock": 30 * PS})
    with pytest.raises(tdc.BenchError, match="clock"):
        tdc.crossing_times(time, {"tap": tap, "clock": np.zeros_like(tap)}, 0.35, 0.0, 100 * PS)


def test_line_position_between_and_beyond_the_taps():
    taps = [10 * PS, 18 * PS, 26 * PS, 34 * PS]
    assert tdc.line_position(taps, 22 * PS) == pytest.approx(2.5)
    assert tdc.line_position(taps, 18 * PS) == pytest.approx(2.0)
    assert tdc.line_position(taps, 25 * PS, aperture=-1 * PS) == pytest.approx(3.0)
    assert tdc.line_position(taps, 6 * PS) == pytest.approx(0.5)
    assert tdc.line_position(taps, 42 * PS) == pytest.approx(5.0)


def test_line_position_rejects_bad_taps():
    with pytest.raises(tdc.BenchError):
        tdc.line_position([10 * PS, 9 * PS, 26 * PS], 20 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.line_position([10 * PS], 20 * PS)
    with pytest.raises(tdc.BenchError):
        tdc.line_position([10 * PS, float("nan"), 26 * PS], 20 * PS)


def test_aperture_from_codes():
    taps = [0.0, 8 * PS, 16 * PS, 24 * PS]
    # true aperture -3 ps: code m is the count of taps at or before clock + 3 ps
    readings = [(taps, clock * PS, sum(tap <= (clock + 3) * PS for tap in taps)) for clock in (2, 6, 9.5, 14.5, 19, 20.5)]
    low, high = tdc.aperture_bracket(readings)
    assert low < -3 * PS <= high
    assert high - low == pytest.approx(1.5 * PS)
    assert tdc.line_position(taps, 6 * PS, tdc.aperture_estimate((low, high))) == pytest.approx(2.125, abs=0.1)
    with pytest.raises(tdc.BenchError):
        tdc.aperture_estimate(tdc.aperture_bracket([(taps, 2 * PS, 0)]))
    with pytest.raises(tdc.BenchError):
        tdc.aperture_bracket([(taps, 2 * PS, 5)])


def test_aperture_of_codes_that_disagree_splits_the_difference():
    taps = [0.0, 8 * PS, 16 * PS]
    low, high = tdc.aperture_bracket([(taps, 10 * PS, 2), (taps, 4 * PS, 0)])
    assert low > high
    assert tdc.aperture_estimate((low, high)) == pytest.approx(3 * PS)


def test_coarse_thresholds_from_tap_and_clock():
    # taps 50 + 8 k ps after the start, clock 60 ps after the stop, aperture -2 ps
    rows = []
    for dt in (-3 * PS, 0.0, 3 * PS):
        start = 1000 * PS
        taps = [start + (50 + 8 * k) * PS for k in range(4)]
        rows.append((dt, taps, start + dt + 60 * PS, start, start + dt))
    thresholds = tdc.coarse_thresholds(rows, -2 * PS)
    assert thresholds == pytest.approx([-12 * PS, -4 * PS, 4 * PS, 12 * PS])
    assert tdc.nearest_boundaries(thresholds) == (1, 2)
    assert tdc.coarse_thresholds(rows[:1], -2 * PS) == pytest.approx(thresholds)
    assert tdc.nearest_boundaries(np.array([-9.0, -2.0, 5.0])) == (1, 2)
    with pytest.raises(tdc.BenchError):
        tdc.nearest_boundaries(np.array([1.0, 5.0]))
    with pytest.raises(tdc.BenchError):
        tdc.coarse_thresholds([], 0.0)


def test_residue_and_code_of_a_conversion():
    nodes = {"coarse": ("cc", ["c0", "c1"]), "fine": ("fc", ["f0", "f1"]),
             "residue": ("rl", "rg"), "amplified": ("al", "ag")}
    times = {"cc": 70 * PS, "c0": 40 * PS, "c1": 48 * PS, "fc": 400 * PS, "f0": 390 * PS, "f1": 398 * PS,
             "rl": 140 * PS, "rg": 143.5 * PS, "al": 420 * PS, "ag": 448 * PS}
    result = tdc.timed_conversion((1 * PS, False, 8), (6, 2), times, (0.0, 1 * PS), nodes)
    assert result.residue == pytest.approx(3.5 * PS)
    assert result.amplified == pytest.approx(28 * PS)
    assert result.code == tdc.phase(6, 2)
    with pytest.raises(KeyError):
        tdc.timed_conversion((1 * PS, False, 8), (6, 2), {"cc": 1.0}, (0.0, 1 * PS), nodes)


# CAL PAIRS

def test_pairs_at_the_floor_or_top_are_rejected():
    codes = [(3, 9), (4, 0), (5, 8), (6, 1), (7, 10), (8, 2), (9, 9), (10, 1)]
    used, rejected = tdc.usable_pairs(codes, 10)
    assert used == [1, 3]
    assert "floor" in rejected[0] and "top" in rejected[2]
    assert tdc.pair_reading(codes, 10) == pytest.approx(7.5)
    with pytest.raises(tdc.BenchError):
        tdc.pair_reading([(3, 9), (4, 0)] * 4, 10)


def test_fine_steps_from_continuous_positions():
    positions = [9.2, 1.1, 9.0, 1.2, 0.0, 0.0, 9.1, 1.0]
    assert tdc.fine_steps_a_stage(positions, [0, 1, 3]) == pytest.approx(8.0)
    with pytest.raises(tdc.BenchError):
        tdc.fine_steps_a_stage(positions, [])
    with pytest.raises(tdc.BenchError):
        tdc.fine_steps_a_stage(positions[:-1], [0])
    with pytest.raises(tdc.BenchError):
        tdc.fine_steps_a_stage([1.0, 9.0] * 4, [0, 1])


# BOUNDARIES

def test_jump_and_straddle():
    # the review's typical case: -5, -8, -4 at -3.40, -3.35, -3.30 ps
    assert tdc.largest_jump([(-3.35 * PS, -8), (-3.40 * PS, -5), (-3.30 * PS, -4)]) == 4
    assert tdc.largest_jump([(0.0, 3), (0.05 * PS, 4)]) == 1
    assert tdc.straddles([(0.0, 5), (0.05 * PS, 6)])
    assert not tdc.straddles([(0.0, 5), (0.05 * PS, 5)])
    with pytest.raises(tdc.BenchError):
        tdc.largest_jump([(0.0, 3)])


def search_jump(true, estimate, readings, lsb=0.8 * PS, flop=5, better=None):
    """Runs the jump search against a boundary at true; returns the conversions it made.
    better, if given, is the estimate that a pair of the search's conversions gives."""
    readings, searched = list(readings), []
    for _ in range(tdc.JUMP_ROUNDS):
        if better is not None and searched and len(searched) % 2 == 0:
            estimate = better
        dt = tdc.next_jump_input(readings, flop, estimate, lsb, searched)
        if dt is None:
            return searched
        reading = (dt, flop if dt < true else flop + 1)
        readings.append(reading)
        searched.append(reading)
    raise AssertionError("the search did not end")


def test_jump_search_takes_two_conversions_from_a_close_estimate():
    pair = [(-3.6 * PS, 5), (-2.8 * PS, 6)]
    searched = search_jump(-3.18 * PS, -3.20 * PS, pair)
    assert len(searched) == 2
    low, high = tdc.jump_bracket(pair + searched, 5)
    assert 0 < high[0] - low[0] <= tdc.JUMP_OFFSET + 1e-18
    assert low[0] < -3.18 * PS < high[0]


def test_jump_search_ends_within_the_offset_from_a_far_estimate():
    # the fast corner's case: the estimate 0.46 ps from the boundary
    pair = [(-3.9 * PS, 5), (-3.1 * PS, 5)]
    searched = search_jump(-3.08 * PS, -3.54 * PS, pair)
    low, high = tdc.jump_bracket(pair + searched, 5)
    assert high[0] - low[0] <= tdc.JUMP_OFFSET + 1e-18
    assert low[0] < -3.08 * PS < high[0]
    assert len(searched) <= 6


def test_jump_search_takes_four_conversions_with_a_close_second_estimate():
    pair = [(-3.9 * PS, 5), (-2.7 * PS, 6)]
    searched = search_jump(-3.08 * PS, -3.54 * PS, pair, better=-3.06 * PS)
    assert len(searched) == 4
    low, high = tdc.jump_bracket(pair + searched, 5)
    assert low[0] < -3.08 * PS < high[0] and high[0] - low[0] <= tdc.JUMP_OFFSET + 1e-18


def test_jump_search_from_a_pair_on_one_side_follows_the_new_estimate():
    # the fast corner's boundary 5|6: the half-LSB pair read coarse 5 twice
    pair = [(-4.770 * PS, 5), (-3.995 * PS, 5)]
    searched = search_jump(-3.087 * PS, -3.549 * PS, pair, lsb=0.764 * PS, better=-3.083 * PS)
    assert len(searched) == 4
    low, high = tdc.jump_bracket(pair + searched, 5)
    assert low[0] < -3.087 * PS < high[0] and high[0] - low[0] <= tdc.JUMP_OFFSET + 1e-18


def test_jump_search_needs_nothing_once_the_sides_are_close():
    assert tdc.next_jump_input([(0.0, 5), (0.04 * PS, 6)], 5, 0.02 * PS, 0.8 * PS, []) is None
    assert tdc.jump_bracket([(0.0, 5), (0.1 * PS, 5)], 5) == ((0.1 * PS, 5), None)


def latch(dt, threshold, common=0.0):
    """Imbalance of a linear latch: grows as exp(t/5 ps) times the distance from threshold,
    with an input-independent part that does not grow."""
    time = np.arange(0.0, 60e-12, 0.1e-12)
    return dt, time, 0.01 * (dt - threshold) / PS * np.exp(time / 5e-12) + common * np.sin(time / 3e-12)


def test_imbalance_threshold_of_a_linear_latch():
    readings = [latch(dt * PS, -3.23 * PS, 0.002) for dt in (-3.7, -2.7)]
    threshold, when = tdc.imbalance_threshold(readings, 0.14)
    assert threshold == pytest.approx(-3.23 * PS, abs=0.01 * PS)
    assert 0.0 < when < 60e-12
    with pytest.raises(tdc.BenchError):
        tdc.imbalance_threshold(readings[:1], 0.14)
    with pytest.raises(tdc.BenchError):
        tdc.imbalance_threshold(readings, 1e6)


def model_readings(inputs_ps, boundary_ps, lsb_ps, before, after):
    """Readings (dt, n, code, p) of a converter whose fine position is before + x below the
    boundary on coarse 5 and after + x above it on coarse 6, x in LSB from the boundary."""
    readings = []
    for dt in inputs_ps:
        offset = (dt - boundary_ps) / lsb_ps
        n, p = (5, before + offset) if dt < boundary_ps else (6, after + offset)
        readings.append((dt * PS, n, tdc.phase(n, min(max(int(np.floor(p)), 0), 10)), p))
    return readings


def test_boundary_dnl_of_a_continuous_transfer_is_zero():
    readings = model_readings([-0.5, 0.02, 0.5], 0.0, 1.0, 8.7, 0.7)
    dnl = tdc.boundary_readings_dnl(readings, 0.0, 1.0 * PS, 10)
    assert tdc.largest_magnitude(dnl) == pytest.approx(0.0, abs=1e-9)


def test_boundary_dnl_of_a_step_at_the_boundary():
    # the phase steps up 0.5 LSB at the boundary: code -5 is 0.7 LSB wide, code -4 0.8
    readings = model_readings([-0.5, -0.01, 0.5], 0.0, 1.0, 7.7, 0.2)
    dnl = tdc.boundary_readings_dnl(readings, 0.0, 1.0 * PS, 10)
    assert dnl == pytest.approx([-0.3, -0.2] * 2)
    start, end, before, after = tdc.boundary_edges((-0.5 * PS, 5, 7.2), (0.5 * PS, 6, 0.7), 0.0, 1.0 * PS, 10)
    assert (before, after) == (-5, -4)
    assert start == pytest.approx(-0.7 * PS)
    assert end == pytest.approx(0.8 * PS)


def test_boundary_dnl_of_a_clipped_code():
    # above the boundary the fine position starts at -2.5, so fine code 0 holds 3.5 LSB
    readings = model_readings([-0.5, 0.01, 0.5], 0.0, 1.0, 8.0, -2.5)
    dnl = tdc.boundary_readings_dnl(readings, 0.0, 1.0 * PS, 10)
    assert dnl == pytest.approx([0.0, 2.5] * 2)
    # below it the position runs past the top code 10, which holds the overshoot
    start, _, before, _ = tdc.boundary_edges((-0.5 * PS, 5, 11.0), (0.5 * PS, 6, 0.5), 0.0, 1.0 * PS, 10)
    assert before == tdc.phase(5, 10)
    assert start == pytest.approx(-1.5 * PS)


def test_boundary_dnl_counts_a_falling_code():
    readings = [(-0.5 * PS, 5, -5, 7.1), (0.0, 5, -8, 4.7), (0.5 * PS, 6, -4, 0.1)]
    dnl = tdc.boundary_readings_dnl(readings, 0.0, 1.0 * PS, 10)
    assert tdc.largest_magnitude(dnl) == pytest.approx(4.0)


def test_boundary_dnl_needs_both_sides():
    readings = model_readings([-0.5, -0.1, -0.05], 0.0, 1.0, 8.7, 0.7)
    with pytest.raises(tdc.BenchError):
        tdc.boundary_readings_dnl(readings, 0.0, 1.0 * PS, 10)
    with pytest.raises(tdc.BenchError):
        tdc.boundary_readings_dnl(model_readings([-0.5, 0.5], 0.0, 1.0, 8.7, 0.7), 0.0, 0.0, 10)


# NETLIST

CELLS = """
.subckt flop vdd vss clk d db q
.ends
.subckt line vdd vss start stop q2 q1 q0 out
Xf0 vdd vss clk t1 m1 q0 flop
Xf1 vdd vss clk t2 m2 q1 flop
Xf2 vdd vss clk t3 m3 q2 flop
.ends
.subckt tdc vdd vss start stop qc2 qc1 qc0 qf1 qf0
Xcoarse vdd vss start stop qc2 qc1 qc0 res line
.ends
"""


def test_flops_and_ports_from_the_netlist():
    cells = tdc.subcircuits(CELLS)
    bits = tdc.output_ports(cells["tdc"]["ports"], "qc")
    assert bits == ["qc0", "qc1", "qc2"]
    assert tdc.output_ports(cells["tdc"]["ports"], "qf") == ["qf0", "qf1"]
    clock, taps = tdc.line_nodes(cells, bits)
    assert clock == "xtdc.xcoarse.clk"
    assert taps == ["xtdc.xcoarse.t1", "xtdc.xcoarse.t2", "xtdc.xcoarse.t3"]
    assert tdc.instance_nets(cells, "tdc", "line", ("out",)) == ("res",)
    with pytest.raises(tdc.BenchError):
        tdc.line_nodes(cells, ["qf0"])
    with pytest.raises(tdc.BenchError):
        tdc.output_ports(["qc0", "qc2"], "qc")


def test_converter_lines_follow_the_ports():
    lines = tdc.converter_lines(["vdd", "vss", "start", "stop", "qc0", "qf1", "qf0"])
    assert lines[1] == "Xtdc vdd 0 start stop qc0 qf1 qf0 tdc_mismatch"
    assert "Xload_qf1 vdd 0 qf1 qf1_in code_inv" in lines


# SAVED STATES

RAW = """Title: tdc settled state after one conversion
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(xtdc.xcoarse.t1)	voltage
	2	v(vdd)	voltage
	3	v(xtdc.nxcoarse_xf0_ntail#dnode)	voltage
	4	i(vdd)	current
Values:
 0	4.3e-09
	0.7000
	0.7
	0.1
	1e-6
 1	4.32e-09
	0.7002
	0.7
	0.1
	1e-6
"""


def test_saved_voltages_keep_every_plain_node(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    names, rows = tdc.raw_points(path)
    assert [name for name, _ in names] == ["time", "v(xtdc.xcoarse.t1)", "v(vdd)",
                                           "v(xtdc.nxcoarse_xf0_ntail#dnode)", "i(vdd)"]
    assert rows.shape == (2, 5)
    saved, change = tdc.saved_voltages(path, tdc.DRIVEN)
    assert saved == {"xtdc.xcoarse.t1": pytest.approx(0.7002)}
    assert change == pytest.approx(0.0002)
    assert tdc.ic_lines(saved) == [".ic v(xtdc.xcoarse.t1)=7.002000e-01"]


def test_a_raw_file_that_cannot_be_read_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.replace("\t1e-6\n 1", "\n 1"))
    with pytest.raises(tdc.BenchError):
        tdc.raw_points(path)
    with pytest.raises(tdc.BenchError):
        tdc.raw_points(tmp_path / "missing.raw")


# TRIM TOP RULE AND LINE STAGES

def test_a_one_stage_reading_at_the_top_is_kept_above_eight():
    # zero-stage 2 under a top of 11: the bound 9 reads the code as too high
    codes = [(3, 11), (4, 2), (5, 9), (6, 1), (7, 11), (8, 3), (9, 9), (10, 1)]
    used, rejected = tdc.usable_pairs(codes, 11)
    assert used == [0, 1, 3] and "top" in rejected[2]
    assert tdc.clipped_pairs(codes, 11) == [0]
    assert tdc.pair_reading(codes, 11) == pytest.approx((9 + 8 + 8) / 3)


def test_line_stages_and_their_spread():
    line = np.cumsum([8.0] * 19) * PS
    results = [SimpleNamespace(line=tuple(line)), SimpleNamespace(line=tuple(line + 1 * PS))]
    stages = tdc.line_stages(results)
    assert stages == pytest.approx([8.0 * PS] * 18)
    assert tdc.tap_stage(stages) == pytest.approx(8.0 * PS)
    uneven = stages.copy()
    uneven[3] = 8.8 * PS
    assert tdc.stage_spread(uneven) == pytest.approx(8.8 / (8.0 + 0.8 / 17) - 1)
    assert tdc.pair_stages(uneven) == [stages[9], stages[11], stages[13], stages[15]]


def test_next_guess_moves_past_a_pair_on_one_side():
    lsb = 1.0 * PS
    # both below flop 5's threshold: at least half an LSB above the upper input
    assert tdc.next_guess(-4.6 * PS, [(-5.9 * PS, 5), (-5.3 * PS, 5)], 5, lsb) == pytest.approx(-4.8 * PS)
    assert tdc.next_guess(-4.0 * PS, [(-5.9 * PS, 5), (-5.3 * PS, 5)], 5, lsb) == pytest.approx(-4.0 * PS)
    # both above: at least half an LSB below the lower input
    assert tdc.next_guess(7.9 * PS, [(7.3 * PS, 7), (8.3 * PS, 7)], 6, lsb) == pytest.approx(6.8 * PS)
    # a pair that straddles keeps the estimate
    assert tdc.next_guess(7.6 * PS, [(7.3 * PS, 6), (8.3 * PS, 7)], 6, lsb) == pytest.approx(7.6 * PS)
