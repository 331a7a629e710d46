import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def square(freq, duty=0.5, stop=10e-9, step=1e-12, delay=0.0, low=0.0, high=0.7):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    value = np.where(phase < duty, high, low)
    return time, value


def test_edges_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edges(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.edges(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_frequency_of_known_clock():
    time, value = square(4e9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_frequency_catches_a_factor_of_two():
    time, value = square(2e9)
    assert measure.frequency(time, value, 0.35) != pytest.approx(4e9, rel=0.1)


def test_phase_error_sign_late_feedback_is_positive():
    reference = np.array([4e-9, 8e-9, 12e-9])
    feedback = reference + 20e-12
    assert measure.phase_errors(reference, feedback, 1e-9) == pytest.approx([20e-12] * 3)
    assert measure.phase_errors(feedback, reference, 1e-9) == pytest.approx([-20e-12] * 3)


def test_phase_error_missing_feedback_edge_fails():
    reference = np.array([4e-9, 8e-9, 12e-9])
    feedback = np.array([4e-9, 12e-9])
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(reference, feedback, 1e-9)


def test_power_of_known_current():
    time = np.linspace(0, 1e-9, 101)
    current = np.full_like(time, -1e-3)
    assert measure.average_power(time, 0.7, current, 0.2e-9, 0.8e-9) == pytest.approx(0.7e-3)
    assert measure.average_power(time, 0.7, -current, 0.2e-9, 0.8e-9) == pytest.approx(-0.7e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, 0.7, np.zeros(11), 0.5e-9, 2e-9)


def test_worst_in_both_orders():
    assert measure.worst([0.5, -2.0, 1.0]) == -2.0
    assert measure.worst([1.0, -2.0, 0.5]) == -2.0


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.edges(time, value, 0.5)


def test_no_edges_fails():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5)


def test_settling_locked_run_and_its_offset():
    errors = np.concatenate((np.linspace(20e-12, 0, 68), np.full(32, 2e-12)))
    decoded = np.concatenate((np.full(68, 12), np.tile([1, -1, 2, 0], 8)))
    locked, static = measure.settling(errors, decoded)
    assert locked
    assert static == pytest.approx(2e-12)


def test_settling_sign_follows_feedback():
    errors = np.full(40, -3e-12)
    locked, static = measure.settling(errors, np.zeros(40))
    assert static == pytest.approx(-3e-12)


def test_settling_one_cycle_out_of_band_is_unlocked():
    decoded = np.zeros(100)
    decoded[-5] = 4
    assert not measure.settling(np.zeros(100), decoded)[0]
    decoded = np.zeros(100)
    decoded[-32] = -4
    assert not measure.settling(np.zeros(100), decoded)[0]
    decoded[-32] = 0
    decoded[-33] = -40
    assert measure.settling(np.zeros(100), decoded)[0]


def test_settling_short_or_garbled_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.settling(np.zeros(31), np.zeros(100))
    with pytest.raises(measure.MeasurementError):
        measure.settling(np.zeros(100), np.zeros(10))
    with pytest.raises(measure.MeasurementError):
        measure.settling(np.full(40, np.nan), np.zeros(40))


def test_wrdata_repeated_time_point_is_dropped(tmp_path):
    import spicerun
    path = tmp_path / "wave.data"
    path.write_text("0 0 0 1\n1e-12 0.1 1e-12 1\n1e-12 0.2 1e-12 1\n2e-12 0.3 2e-12 1\n")
    columns = spicerun.read_wrdata(path, ["a", "b"])
    assert list(columns["time"]) == [0, 1e-12, 2e-12]
    assert list(columns["a"]) == [0, 0.2, 0.3]


def test_wrdata_wrong_columns_or_missing_file_fail(tmp_path):
    import spicerun
    path = tmp_path / "wave.data"
    path.write_text("0 0 0 1\n1e-12 0.1 1e-12 1\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(path, ["a", "b", "c"])
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(tmp_path / "none.data", ["a"])


def test_supply_voltage_read_from_header(tmp_path):
    import spicerun
    header = tmp_path / "header.spice"
    header.write_text(".include models.pm\n.temp 125\n.param vdd=0.665\n.param cspread=1.15\n")
    assert spicerun.supply_voltage(header) == pytest.approx(0.665)
    header.write_text(".temp 125\n.param cspread=1.15\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.supply_voltage(header)


def test_temperature_read_from_header(tmp_path):
    import spicerun
    header = tmp_path / "header.spice"
    header.write_text(".include models.pm\n.temp -40\n.param vdd=0.735\n")
    assert spicerun.temperature(header) == pytest.approx(-40)
    header.write_text(".param vdd=0.735\n.param temp_note=1\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.temperature(header)


def test_counts_between_known_ratio_and_a_missed_edge():
    clock = np.arange(1, 65) * 250e-12
    feedback = np.array([0.1e-9, 4.1e-9, 8.1e-9, 12.1e-9])
    assert measure.counts_between(clock, feedback) == [16, 16, 16]
    assert measure.counts_between(np.delete(clock, 20), feedback) == [16, 15, 16]
    assert measure.counts_between(clock, feedback[::2]) == [32]


def test_counts_between_needs_two_markers():
    with pytest.raises(measure.MeasurementError):
        measure.counts_between(np.arange(10.0), [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.counts_between([], [1.0, 2.0])


def test_settled_cycle_finds_the_last_entry_into_the_band():
    assert measure.settled_cycle([12, 5, -4, 2, 4, 1, 0, -1]) == 5
    assert measure.settled_cycle([1, 0, -1]) == 0
    assert measure.settled_cycle([0, 1, 7]) is None
    with pytest.raises(measure.MeasurementError):
        measure.settled_cycle([])


def test_first_crossing_either_way_and_in_its_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.first_crossing(time, value, 0.5, 0.0, 5.0) == (pytest.approx(0.5), "fall")
    assert measure.first_crossing(time, value, 0.5, 1.0, 5.0) == (pytest.approx(2.5), "rise")
    with pytest.raises(measure.MeasurementError):
        measure.first_crossing(time, value, 0.5, 2.6, 4.4)


def test_fine_lsb_from_edge_times():
    # 12 ps stages, gain 8 with a 3 ps output offset
    pairs_in = [(100e-12, 103e-12), (200e-12, 209e-12)]
    pairs_out = [(500e-12, 500e-12 + 8 * 3e-12 + 3e-12), (600e-12, 600e-12 + 8 * 9e-12 + 3e-12)]
    stage, gain, lsb = measure.fine_lsb(10e-12, 10e-12 + 12 * 12e-12, 12, pairs_in, pairs_out)
    assert stage == pytest.approx(12e-12)
    assert gain == pytest.approx(8.0)
    assert lsb == pytest.approx(1.5e-12)


def test_fine_lsb_catches_swapped_lead_and_lag():
    pairs_in = [(103e-12, 100e-12), (209e-12, 200e-12)]
    pairs_out = [(500e-12, 527e-12), (600e-12, 675e-12)]
    with pytest.raises(measure.MeasurementError):
        measure.fine_lsb(0.0, 144e-12, 12, pairs_in, pairs_out)


def test_fine_lsb_fails_on_bad_input():
    good_in = [(0.0, 3e-12), (0.0, 9e-12)]
    good_out = [(0.0, 24e-12), (0.0, 72e-12)]
    with pytest.raises(measure.MeasurementError):
        measure.fine_lsb(144e-12, 0.0, 12, good_in, good_out)
    with pytest.raises(measure.MeasurementError):
        measure.fine_lsb(0.0, 144e-12, 12, good_in[:1], good_out[:1])
    with pytest.raises(measure.MeasurementError):
        measure.fine_lsb(0.0, 144e-12, 12, [(0.0, 3e-12), (0.0, 3.5e-12)], good_out)
    with pytest.raises(measure.MeasurementError):
        measure.fine_lsb(0.0, 144e-12, 12, [(0.0, float("nan")), (0.0, 9e-12)], good_out)


def test_skew_sign_and_offset():
    reference = np.array([1e-9, 5e-9])
    other = reference + np.array([2e-12, 8e-12]) - 2.5e-12
    assert measure.skew(reference, other, [2e-12, 8e-12]) == pytest.approx(-2.5e-12)
    assert measure.skew(other, reference, [-2e-12, -8e-12]) == pytest.approx(2.5e-12)
    with pytest.raises(measure.MeasurementError):
        measure.skew(reference, other[:1], [2e-12])
