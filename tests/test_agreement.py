import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402
import measure  # noqa: E402

PS = 1e-12


# COUNT CHECK

def test_counts_of_sixteen_pass():
    assert agreement.count_errors([16] * 11, 11) == 0


def test_half_or_double_count_fails():
    assert agreement.count_errors([16, 8, 16], 3) == 1
    assert agreement.count_errors([32, 16, 16], 3) == 1


def test_missing_interval_counts_as_error():
    assert agreement.count_errors([16] * 9, 11) == 2
    assert agreement.count_errors([], 11) == 11


def test_counts_from_clock_edges():
    clock = np.arange(0, 40e-9, 0.25e-9) + 0.1e-9
    feedback = np.arange(0, 5) * 4e-9 + 0.05e-9
    counts = measure.counts_between(clock, feedback)
    assert agreement.count_errors(counts, 4) == 0
    counts = measure.counts_between(clock[::2], feedback)
    assert agreement.count_errors(counts, 4) == 4


# STEP SIGN CHECK

def late_step_record():
    """A late reference step read early, the count falling and the error decaying."""
    errors = np.array([0.5, -0.3, -19.6, -14.0, -9.0, -5.5, -3.0, -1.5, -0.8, -0.4, -0.2, -0.1]) * PS
    decoded = np.array([0, 0, -13, -9, -6, -4, -2, -1, -1, 0, 0, 0])
    counts = np.array([30, 31, 30, 27, 27, 28, 29, 29, 30, 30, 30, 30])
    return errors, decoded, counts


def test_right_sign_and_shrink_pass():
    assert agreement.step_response(*late_step_record(), 2, 20 * PS) == (True, True)


def test_count_moving_the_wrong_way_fails():
    errors, decoded, counts = late_step_record()
    wrong = np.array([30, 31, 30, 33, 34, 34, 33, 33, 32, 32, 31, 31])
    assert agreement.step_response(errors, decoded, wrong, 2, 20 * PS)[0] is False


def test_step_of_the_other_sign_reverses_the_check():
    errors, decoded, counts = late_step_record()
    assert agreement.step_response(-errors, -decoded, 60 - counts, 2, -20 * PS) == (True, True)
    assert agreement.step_response(errors, decoded, counts, 2, -20 * PS)[0] is False


def test_decoded_sign_swapped_fails():
    errors, decoded, counts = late_step_record()
    assert agreement.step_response(errors, -decoded, counts, 2, 20 * PS)[0] is False


def test_growing_error_fails_shrink():
    errors, decoded, counts = late_step_record()
    errors[-1] = -25 * PS
    assert agreement.step_response(errors, decoded, counts, 2, 20 * PS)[1] is False


def test_short_or_mismatched_record_fails():
    errors, decoded, counts = late_step_record()
    with pytest.raises(measure.MeasurementError):
        agreement.step_response(errors[:4], decoded[:4], counts[:4], 2, 20 * PS)
    with pytest.raises(measure.MeasurementError):
        agreement.step_response(errors, decoded[:-1], counts, 2, 20 * PS)
    with pytest.raises(measure.MeasurementError):
        agreement.step_response(errors, decoded, counts, 2, 0.0)


# POWER AVERAGE

def test_power_over_the_loop_window():
    time = np.linspace(0, 50e-9, 5001)
    current = np.where(time < 10e-9, -10e-3, -1e-3)
    assert measure.average_power(time, 0.7, current, 10e-9, 50e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert measure.average_power(time, 0.7, current, 0.0, 10e-9) == pytest.approx(7e-3, rel=2e-2)


# PRESET OFFSET

def test_preset_offset_sign_and_size():
    # rho / alpha = 0.025, 15 ps start: 0.375 ps a cycle, 1.7 MHz a unit at 4 GHz and N = 16
    offset = agreement.preset_offset(15 * PS, 0.16, 0.004, 1.7e6, 4e9)
    assert offset == pytest.approx(-0.375e-12 * 16e18 / (16 * 1.7e6), rel=1e-9)
    assert offset < 0
    assert agreement.preset_offset(-15 * PS, 0.16, 0.004, 1.7e6, 4e9) == pytest.approx(-offset)


# DECK

def test_divider_sequence_for_eight():
    state = (1, 0, 0, 0, 0)
    seen = [state]
    for _ in range(8):
        state = agreement.next_state(state)
        seen.append(state)
    assert seen[8] == seen[0]
    assert len(set(seen[:8])) == 8
    assert [bits[0] for bits in seen[:8]] == [1, 1, 1, 1, 0, 0, 0, 0]


def test_initial_state_reaches_the_feedback_edge_in_three_counts():
    state = agreement.INITIAL_STATE
    for count in range(1, 9):
        state = agreement.next_state(state)
        if state[0]:
            break
    assert count == 3


def test_unfilled_field_fails():
    with pytest.raises(agreement.DeckError):
        agreement.fill("tran @STEP@ @STOP@", {"STEP": "2p"})
    with pytest.raises(agreement.DeckError):
        agreement.fill("tran @STEP@", {"STEP": "2p", "STOP": "1n"})


def test_reference_pulses_in_order():
    pulses = agreement.reference_pulses([2e-9, 6e-9])
    burst = len(agreement.BURST)
    assert burst == agreement.cosim.LOAD_EDGE + 1
    assert [width for _, width in pulses] == [agreement.BURST_HIGH] * burst + [2e-9, 2e-9]
    text = agreement.reference_source(0.7, pulses)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels[:-1]) if level > before]
    assert len(rises) == burst + 2
    with pytest.raises(agreement.DeckError):
        agreement.reference_source(0.7, [(1e-9, 2e-9), (2e-9, 2e-9)])


# LINE-UP

def test_more_units_bring_the_first_feedback_edge_earlier():
    # one unit of 1.7 MHz on 4 GHz, held for 1.8 ns: 0.765 ps earlier
    edge = agreement.retimed_feedback(2.0e-9, 0.2e-9, 4e9, 32, 33, 1.7e6)
    assert edge - 2.0e-9 == pytest.approx(-1.8e-9 * 1.7e6 / (4e9 + 1.7e6), rel=1e-6)
    later = agreement.retimed_feedback(2.0e-9, 0.2e-9, 4e9, 32, 30, 1.7e6)
    assert later - 2.0e-9 == pytest.approx(1.8e-9 * 3.4e6 / (4e9 - 3.4e6), rel=1e-6)
    assert agreement.retimed_feedback(2.0e-9, 0.2e-9, 4e9, 32, 32, 1.7e6) == 2.0e-9


def test_feedback_before_the_code_load_fails():
    with pytest.raises(measure.MeasurementError):
        agreement.retimed_feedback(0.1e-9, 0.2e-9, 4e9, 32, 33, 1.7e6)


def test_held_count_drops_the_fraction():
    assert agreement.held_count({"FINE_PRESET": 32 * 8 + 7}) == 32
    assert agreement.held_count({"FINE_PRESET": 33 * 8}) == 33


def test_reference_rises_meet_the_preset_feedback_edge():
    # a preset oscillator 6 MHz fast brings the first loop feedback edge 6 ps early
    first_edge, rises = agreement.reference_rises(2.0e-9, 16 / 3.994e-9, 0.0, 15e-12, 4, 20e-12)
    assert first_edge == pytest.approx(2.0e-9 + 3.994e-9 - 15e-12, abs=1e-15)
    assert len(rises) == agreement.WARM_UP + 4
    assert rises[agreement.WARM_UP - 1] == pytest.approx(first_edge - 4e-9, abs=1e-15)
    gaps = np.diff(rises[agreement.WARM_UP - 1:]) - 4e-9
    assert gaps == pytest.approx([0.0, 0.0, 20e-12, 0.0], abs=1e-15)


def test_reference_rises_take_the_initial_error_off():
    late, _ = agreement.reference_rises(2.0e-9, 4e9, 15e-12, 0.0, 4, 0.0)
    assert late == pytest.approx(6.0e-9 - 15e-12, abs=1e-15)


# RING DECK

BIAS = {name: 0.3 for name in ("vbn", "vbp", "enb", "core_n", "core_p", "source", "sense", "start", "gate_en")}


def test_code_sources_load_the_set_bits():
    fields = agreement.code_sources(0.7, 0b1110101, 3, 0.18e-9)
    loaded = sorted(name for name, value in fields.items() if value.startswith("pwl"))
    assert loaded == ["COARSE0", "COARSE2", "COARSE4", "COARSE5", "COARSE6", "FINE0", "FINE1", "FINE2"]
    assert len(fields) == 7 + agreement.FINE_UNITS
    assert "1.800000e-10 0 2.000000e-10 0.7" in fields["COARSE0"]


def test_code_sources_in_reset_are_all_low():
    assert set(agreement.code_sources(0.7, 0, 0).values()) == {"0"}
    with pytest.raises(ValueError):
        agreement.code_sources(0.7, 128, 0)


def test_ring_deck_fills_every_code():
    text = agreement.ring_deck("h.sp", "n.sp", 0.7, BIAS, 0.0, agreement.code_sources(0.7, 5, 2, 0.2e-9), 50e-9,
                               2e-12)
    assert "@" not in text
    assert "v(xcore.f47)=0.7" in text and "v(xcore.c6)=0.7" in text
    assert "xcore.cal_core" not in text and "v(rst_n)" not in text


def test_ring_shift_reads_the_slower_loop(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    first = np.arange(0.1e-9, 8e-9, 1 / 4.01e9)
    second = first[-1] + np.arange(1, 60) / 4.0e9
    dco = square(time, np.concatenate([first, second]), 0.12e-9)
    write_columns(tmp_path / "ring.data", time, [dco])
    shift = agreement.ring_shift(tmp_path, 0.7, (1e-9, 7e-9), (8.5e-9, 20e-9))
    assert shift == pytest.approx(-10e6, abs=0.5e6)
    assert agreement.ring_shift(tmp_path, 0.7, (8.5e-9, 20e-9), (1e-9, 7e-9)) == pytest.approx(10e6, abs=0.5e6)


def test_ring_shift_without_edges_fails(tmp_path):
    time = np.arange(0, 10e-9, 1e-12)
    write_columns(tmp_path / "ring.data", time, [np.zeros_like(time)])
    with pytest.raises(measure.MeasurementError):
        agreement.ring_shift(tmp_path, 0.7, (1e-9, 4e-9), (5e-9, 9e-9))
    (tmp_path / "ring.data").unlink()
    with pytest.raises(agreement.spicerun.SimulationError):
        agreement.ring_shift(tmp_path, 0.7, (1e-9, 4e-9), (5e-9, 9e-9))


# RECORDS FROM RUN FILES

def square(time, rises, width, high=0.7):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = high
    return value


def write_columns(path, time, columns):
    data = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, data)


def line_up_files(folder, feedback_edges=(1.5e-9, 5.49e-9), frequency=16 / 3.99e-9, delay=15e-12, load=0.2e-9,
                  stop=6e-9):
    time = np.arange(0, stop, 1e-12)
    source = square(time, agreement.BURST, agreement.BURST_HIGH)
    buffered = square(time, [rise + delay for rise in agreement.BURST], agreement.BURST_HIGH)
    feedback = square(time, feedback_edges, 1e-9)
    write_columns(folder / "edges.data", time, [source, buffered, feedback])
    count = np.where(time > load, 28 * 0.7, 0.0) / 0.7
    write_columns(folder / "words.data", time, [count, np.zeros_like(time)])
    dco = square(time, np.arange(0.3e-9, stop, 1 / frequency) + 0.2e-12, 0.5 / frequency)
    write_columns(folder / "clock.data", time, [dco, dco])


def test_line_up_reads_edge_delay_and_frequency(tmp_path):
    line_up_files(tmp_path)
    line = agreement.line_up(tmp_path, 0.7)
    assert line["feedback"] == pytest.approx(1.5e-9, abs=1e-12)
    assert line["buffer"] == pytest.approx(15e-12, abs=1e-12)
    assert line["code_time"] == pytest.approx(0.2e-9, abs=2e-12)
    assert line["frequency"] == pytest.approx(16 / 3.99e-9, rel=1e-5)


def test_line_up_frequency_comes_from_the_feedback_interval(tmp_path):
    # the clock's own rate is ignored once the count is right: the interval sets it
    line_up_files(tmp_path, feedback_edges=(1.5e-9, 5.51e-9))
    assert agreement.line_up(tmp_path, 0.7)["frequency"] == pytest.approx(16 / 4.01e-9, rel=1e-5)


def test_line_up_with_a_miscounted_interval_fails(tmp_path):
    line_up_files(tmp_path, frequency=4.5e9)
    with pytest.raises(measure.MeasurementError):
        agreement.line_up(tmp_path, 0.7)


def test_line_up_with_a_missing_file_fails(tmp_path):
    line_up_files(tmp_path)
    (tmp_path / "clock.data").unlink()
    with pytest.raises(agreement.spicerun.SimulationError):
        agreement.line_up(tmp_path, 0.7)


def test_line_up_without_a_second_feedback_edge_fails(tmp_path):
    line_up_files(tmp_path, feedback_edges=(1.5e-9,))
    with pytest.raises(measure.MeasurementError):
        agreement.line_up(tmp_path, 0.7)
    line_up_files(tmp_path, feedback_edges=(5.5e-9,))
    with pytest.raises(measure.MeasurementError):
        agreement.line_up(tmp_path, 0.7)


def test_line_up_with_a_moving_count_fails(tmp_path):
    line_up_files(tmp_path)
    words = np.loadtxt(tmp_path / "words.data")
    words[words[:, 0] > 3e-9, 1] = 29
    np.savetxt(tmp_path / "words.data", words)
    with pytest.raises(measure.MeasurementError):
        agreement.line_up(tmp_path, 0.7)


def test_line_up_with_garbled_columns_fails(tmp_path):
    line_up_files(tmp_path)
    time = np.arange(0, 1e-9, 1e-12)
    np.savetxt(tmp_path / "edges.data", np.column_stack([time, time, time]))
    with pytest.raises(agreement.spicerun.SimulationError):
        agreement.line_up(tmp_path, 0.7)


def record_files(folder, offsets, words, counts, first=5.5e-9):
    time = np.arange(0, first + len(offsets) * 4e-9 + 3e-9, 1e-12)
    rises = first + np.arange(len(offsets)) * 4e-9
    reference = square(time, rises, 2e-9)
    feedback = square(time, rises + np.asarray(offsets), 2e-9)
    write_columns(folder / "edges.data", time, [reference, reference, feedback])
    word = np.zeros_like(time)
    count = np.zeros_like(time)
    for rise, value, units in zip(rises, words, counts):
        word[time >= rise + 2e-9] = value
        count[time >= rise] = units
    write_columns(folder / "words.data", time, [count, word])


def test_record_pairs_edges_and_decodes_signed_phase(tmp_path):
    offsets = [2e-12, -3e-12, -20e-12, 5e-12]
    record_files(tmp_path, offsets, [2, 253, 241, 4], [28, 29, 27, 26])
    reference, errors, decoded, counts = agreement.record(tmp_path, 0.7, 5.5e-9, 4)
    assert errors == pytest.approx(offsets, abs=1.1e-12)
    assert list(decoded) == [2, -3, -15, 4]
    assert list(counts) == [28, 29, 27, 26]


def test_record_of_a_short_run_fails(tmp_path):
    record_files(tmp_path, [0.0, 0.0], [0, 0], [28, 28])
    with pytest.raises(measure.MeasurementError):
        agreement.record(tmp_path, 0.7, 5.5e-9, 4)


def test_codes_off_trend_finds_a_code_off_the_phase_line():
    # a sawtooth in lock: 1.4 ps a code, one code read a coarse step low
    phase = np.array([-1.5, -2.1, -2.7, -3.2, -1.1, -1.6, -2.1, -2.7, -3.2, -3.7, -1.5, -2.1, -2.6, -3.1, -3.6, -1.4,
                      -1.9, -2.4]) * 1e-12
    codes = np.round(4 + phase / 1.4e-12)
    off, cycle, lsb = agreement.codes_off_trend(phase, codes, 16)
    assert off < 0.6 and lsb == pytest.approx(1.4e-12, rel=0.2)
    codes[12] -= 8
    off, cycle, _ = agreement.codes_off_trend(phase, codes, 16)
    assert cycle == 12 and off > 6
    with pytest.raises(measure.MeasurementError):
        agreement.codes_off_trend(np.zeros(16), codes[:16], 16)
