import sys
from pathlib import Path

import pytest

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
    assert word == {"cal": 0.0, "g3": 0.7, "g2": 0.7, "g1": 0.0, "g0": 0.0}
    word = tdc.logic_word(False, 7, 0.7)
    assert word == {"cal": 0.7, "g3": 0.7, "g2": 0.7, "g1": 0.7, "g0": 0.0}
    assert tdc.logic_word(False, 10, 0.7)["g3"] == 0.0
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

    def codes(self, conversions):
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
