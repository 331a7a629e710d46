import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "cocotb"))
import analysis  # noqa: E402


# CODES AND REGISTERS

def test_thermometer_count_known_words():
    assert analysis.thermometer_count(0) == 0
    assert analysis.thermometer_count((1 << 24) - 1) == 24
    assert analysis.thermometer_count((1 << 48) - 1) == 48


def test_thermometer_with_a_bubble_fails():
    with pytest.raises(analysis.BenchError):
        analysis.thermometer_count(0b1011)
    with pytest.raises(analysis.BenchError):
        analysis.thermometer_count(1 << 48)


def test_sign_extend_both_signs():
    assert analysis.sign_extend(0xFFF, 12) == -1
    assert analysis.sign_extend(0x800, 12) == -2048
    assert analysis.sign_extend(0x7FF, 12) == 2047
    assert analysis.sign_extend(0x034, 12) == 52


def test_status_fields_are_not_swapped():
    word = 1 << 0 | 1 << 3 | 7 << 5 | 4 << 9
    fields = analysis.status_fields(word)
    assert fields == {"locked": 1, "lor": 0, "cal_done": 0, "cal_fail": 1, "on_bypass": 0, "state": 7, "ratio": 4}


def test_band_fields_reset_value():
    assert analysis.band_fields(64 << 9 | 24 * 8) == (64, 24.0)
    assert analysis.band_fields(127 << 9 | 3) == (127, 0.375)


def test_garbled_registers_fail():
    with pytest.raises(analysis.BenchError):
        analysis.status_fields(1 << 16)
    with pytest.raises(analysis.BenchError):
        analysis.gain_code(0b0101)
    with pytest.raises(analysis.BenchError):
        analysis.ratio_of(5)


def test_gain_codes_are_binary():
    assert [analysis.gain_code(word) for word in (0b0000, 0b0001, 0b0010, 0b0011, 0b0100)] == [6, 7, 8, 9, 10]


# DIVIDER STATES

def test_johnson_patterns_change_one_bit_a_step_except_the_odd_wrap():
    for modulus in range(6, 11):
        patterns = analysis.johnson_patterns(modulus)
        assert len(set(patterns)) == modulus
        changes = [bin(patterns[index] ^ patterns[(index + 1) % modulus]).count("1") for index in range(modulus)]
        assert changes == [1] * (modulus - 1) + [2 if modulus % 2 else 1]


def test_half_changed_patterns_of_m7_and_m9():
    assert sorted(pattern for pattern, _, _ in analysis.half_changed_patterns(7)) == [0b00000, 0b01001]
    assert sorted(pattern for pattern, _, _ in analysis.half_changed_patterns(9)) == [0b00000, 0b10001]
    assert {(before, after) for _, before, after in analysis.half_changed_patterns(9)} == {(8, 0)}
    assert analysis.half_changed_patterns(8) == []


def test_neighbour_check():
    assert analysis.is_neighbour(6, 6, 0, 7)
    assert analysis.is_neighbour(0, 6, 0, 7)
    assert not analysis.is_neighbour(3, 6, 0, 7)


def test_unknown_modulus_fails():
    with pytest.raises(analysis.BenchError):
        analysis.johnson_patterns(11)


# TIMING

def test_feedback_error_sign():
    assert analysis.feedback_error(8e-9, [4.01e-9, 8.02e-9]) == pytest.approx(20e-12)
    assert analysis.feedback_error(8e-9, [4.01e-9, 7.98e-9]) == pytest.approx(-20e-12)


def test_feedback_error_without_an_edge_fails():
    with pytest.raises(analysis.BenchError):
        analysis.feedback_error(8e-9, [])
    with pytest.raises(analysis.BenchError):
        analysis.feedback_error(8e-9, [4e-9, 12e-9])


def test_first_index_and_runs():
    assert analysis.first_index([0, 0, 1, 1]) == 2
    assert analysis.first_index([1, 0, 0, 1], start=1) == 3
    assert analysis.first_index([0, 0]) is None
    assert analysis.runs([1, 1, 2, 1]) == [(1, 0, 2), (2, 2, 1), (1, 3, 1)]


def test_relative_error_sign_and_zero():
    assert analysis.relative_error(1.1, 1.0) == pytest.approx(0.1)
    assert analysis.relative_error(0.5, 1.0) == pytest.approx(-0.5)
    with pytest.raises(analysis.BenchError):
        analysis.relative_error(1.0, 0.0)


def test_ratio_tour_takes_every_change_once():
    tour = analysis.ratio_tour()
    changes = list(zip(tour, tour[1:]))
    assert len(changes) == 20
    assert set(changes) == {(a, b) for a in range(5) for b in range(5) if a != b}


# RESULT RECORDS

def test_results_round_trip_and_missing_cases_fail():
    text = "\n".join([analysis.result_record("lock_from_reset", True, "locked after 500 cycles", ["bias 84"]),
                      analysis.result_record("unreachable_band", False, "no cal_fail")])
    results = {result.name: result for result in analysis.parse_results(text)}
    assert len(results) == len(analysis.CASES)
    assert results["lock_from_reset"].passed
    assert results["lock_from_reset"].details == ("bias 84",)
    assert not results["unreachable_band"].passed
    assert results["register_port"].reason == "did not run" and not results["register_port"].passed
    assert results["lock_from_reset"].line() == "case lock_from_reset: PASS (locked after 500 cycles)"


def test_garbled_results_fail():
    with pytest.raises(analysis.BenchError):
        analysis.parse_results('{"case": "lock_from_reset", "passed": tru')
    with pytest.raises(analysis.BenchError):
        analysis.parse_results(json.dumps({"case": "lock_from_reset", "passed": "yes", "reason": ""}))
    with pytest.raises(analysis.BenchError):
        analysis.parse_results(json.dumps({"case": "no_such_case", "passed": True, "reason": ""}))
    record = analysis.result_record("lock_from_reset", True, "")
    with pytest.raises(analysis.BenchError):
        analysis.parse_results(record + "\n" + record)
    with pytest.raises(analysis.BenchError):
        analysis.parse_results(json.dumps({"case": "lock_from_reset", "passed": True, "reason": "", "details": "x"}))


def test_case_figures_round_trip_and_garbled_figures_fail():
    text = analysis.result_record("lock_from_reset", True, "", figures={"start_up_cycles": 727})
    results = {result.name: result for result in analysis.parse_results(text)}
    assert results["lock_from_reset"].figures == {"start_up_cycles": 727}
    assert results["register_port"].figures == {}
    for figures in ({"start_up_cycles": "727"}, {"start up": 1}, {"start_up_cycles": True}, [727]):
        line = json.dumps({"case": "lock_from_reset", "passed": True, "reason": "", "figures": figures})
        with pytest.raises(analysis.BenchError):
            analysis.parse_results(line)


def test_figure_lines():
    text = "FAIL x at 5\nunknown_outputs = 0\nfailures = 2\n"
    assert analysis.parse_figure(text, "failures") == 2
    assert analysis.parse_figure(text, "unknown_outputs") == 0
    with pytest.raises(analysis.BenchError):
        analysis.parse_figure("failures = 1\nfailures = 2\n", "failures")
    with pytest.raises(analysis.BenchError):
        analysis.parse_figure("failures = x\n", "failures")
    with pytest.raises(analysis.BenchError):
        analysis.parse_figure("", "failures")
