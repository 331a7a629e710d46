import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_noise  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 250e-12


# ISF EXTRACTION

def synthetic_runs(shifts, count=8, spacing=5):
    """Rising edges of two runs whose kicks move the edges by +shift and -shift."""
    kicks = dco_noise.kick_times(2e-9, PERIOD, count, spacing)
    edges = np.arange(0.0, kicks[-1] + 10 * PERIOD, PERIOD)
    plus, minus = edges.copy(), edges.copy()
    for kick, shift in zip(kicks, shifts):
        later = edges > kick
        plus[later] += shift
        minus[later] -= shift
    return kicks, plus, minus


def test_phase_jumps_recover_known_shifts():
    shifts = np.array([-0.4, -0.2, 0.0, 0.1, 0.3, 0.5, 0.2, -0.1]) * 1e-12
    kicks, plus, minus = synthetic_runs(shifts)
    jumps = dco_noise.phase_jumps(plus, minus, kicks, PERIOD)
    # a later edge is a phase delay, so the sign is opposite to the time shift
    assert jumps == pytest.approx(-2 * np.pi * shifts / PERIOD, abs=1e-9)


def test_phase_jumps_cancel_a_common_drift():
    shifts = np.full(8, 0.25e-12)
    kicks, plus, minus = synthetic_runs(shifts)
    drift = 1e-3 * (plus - plus[0]) ** 2 / PERIOD
    jumps = dco_noise.phase_jumps(plus + drift, minus + drift, kicks, PERIOD)
    assert jumps == pytest.approx(-2 * np.pi * shifts / PERIOD, rel=1e-6)


def test_phase_jumps_fail_without_edges_after_a_kick():
    kicks, plus, minus = synthetic_runs(np.zeros(8))
    cut = plus < kicks[-1] + 0.5 * PERIOD
    with pytest.raises(measure.MeasurementError):
        dco_noise.phase_jumps(plus[cut], minus[cut], kicks, PERIOD)


def test_mean_period_cancels_opposite_kicks():
    kicks, plus, minus = synthetic_runs(np.full(8, 5e-12))
    assert dco_noise.mean_period(plus, minus, kicks[0]) == pytest.approx(PERIOD, rel=1e-12)
    assert dco_noise.mean_period(plus, plus, kicks[0]) > 1.001 * PERIOD


def test_kick_phases_follow_the_edge_before():
    edges = np.arange(0.0, 20 * PERIOD, PERIOD)
    kicks = [3 * PERIOD + 0.25 * PERIOD, 7 * PERIOD + 0.75 * PERIOD]
    phases = dco_noise.kick_phases(edges, kicks, PERIOD)
    assert phases == pytest.approx([np.pi / 2, 3 * np.pi / 2])


def test_on_grid_wraps_around_the_cycle():
    phases = np.array([0.1, 2.0, 4.0, 6.0])
    grid, values = dco_noise.on_grid(phases, np.sin(phases), 4)
    assert grid == pytest.approx([0, np.pi / 2, np.pi, 3 * np.pi / 2])
    # between 6.0 and 0.1 + 2 pi the line passes zero phase
    expected = np.sin(6.0) + (np.sin(0.1) - np.sin(6.0)) * (2 * np.pi - 6.0) / (0.1 + 2 * np.pi - 6.0)
    assert values[0] == pytest.approx(expected)


# NOISE INTEGRAL

def test_white_noise_with_constant_isf_gives_closed_form():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    h, density = 2e13, 4e-22
    white = np.full((16, frequency.size), density)
    white_part, flicker_part = dco_noise.phase_noise(frequency, np.full(16, h), white, {})
    expected = h ** 2 * density / (2 * np.pi * frequency) ** 2
    assert white_part == pytest.approx(expected, rel=1e-12)
    assert not flicker_part.any()
    assert dco_noise.dbc(white_part[2]) == pytest.approx(10 * np.log10(expected[2] / 2))


def test_flicker_uses_the_dc_part_of_the_isf():
    frequency = np.array([1e4, 1e6])
    isf = np.sin(np.arange(16) * 2 * np.pi / 16) + 0.25
    flicker = {"n1": np.outer(np.ones(16), 1e-18 / frequency)}
    white_part, flicker_part = dco_noise.phase_noise(frequency, isf, np.zeros((16, 2)), flicker)
    expected = 0.25 ** 2 * 1e-18 / frequency / (2 * np.pi * frequency) ** 2
    assert flicker_part == pytest.approx(expected, rel=1e-9)
    assert not white_part.any()


def test_flicker_of_separate_devices_adds_in_power():
    frequency = np.array([1e6])
    isf = np.ones(4)
    one = {"a": np.full((4, 1), 1e-20)}
    two = {"a": np.full((4, 1), 1e-20), "b": np.full((4, 1), 1e-20)}
    _, single = dco_noise.phase_noise(frequency, isf, np.zeros((4, 1)), one)
    _, double = dco_noise.phase_noise(frequency, isf, np.zeros((4, 1)), two)
    assert double == pytest.approx(2 * single)


def test_bias_phase_noise_from_frequency_noise():
    assert dco_noise.bias_phase_noise([1e6], [1e4]) == pytest.approx([1e-8])


def test_phase_noise_rejects_a_misshapen_table():
    with pytest.raises(measure.MeasurementError):
        dco_noise.phase_noise(np.array([1e6, 1e7]), np.ones(4), np.ones((4, 3)), {})


# FLICKER CORNER

FREQUENCY = np.logspace(4, 8, 41)


def test_corner_of_known_parts():
    flicker = 1e-3 * 200e3 / FREQUENCY ** 3
    white = 1e-3 / FREQUENCY ** 2
    assert dco_noise.corner(FREQUENCY, flicker, white) == pytest.approx(200e3, rel=1e-6)


def test_corner_depends_on_which_part_is_which():
    flicker = 1e-3 * 200e3 / FREQUENCY ** 3
    white = 1e-3 / FREQUENCY ** 2
    with pytest.raises(measure.MeasurementError):
        dco_noise.corner(FREQUENCY, white, flicker)


def test_corner_outside_the_sweep_in_both_directions():
    white = 1e-3 / FREQUENCY ** 2
    assert dco_noise.corner(FREQUENCY, 1e-3 * 2e3 / FREQUENCY ** 3, white) == pytest.approx(2e3, rel=1e-6)
    assert dco_noise.corner(FREQUENCY, 1e-3 * 5e8 / FREQUENCY ** 3, white) == pytest.approx(5e8, rel=1e-6)


# NOISE FILES

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_n.xdco.nnb1\tvoltage^2-density
\t3\tonoise_n.xdco.nnb1_1overf\tvoltage^2-density
\t4\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e4
\t1.0
\t3.0e-20
\t2.0e-20
\t3.0e-20

 1\t1.0e8
\t1.0
\t1.1e-20
\t2.0e-24
\t1.1e-20
"""


def test_noise_parts_split_flicker_from_the_rest(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW)
    frequency, white, flicker = dco_noise.noise_parts(path)
    assert frequency == pytest.approx([1e4, 1e8])
    assert flicker["n.xdco.nnb1"] == pytest.approx([2e-20, 2e-24])
    assert white == pytest.approx([1e-20, 1.1e-20 - 2e-24])


def test_noise_file_without_flicker_vectors_fails(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW.replace("nnb1_1overf", "nnb1_id"))
    with pytest.raises(measure.MeasurementError):
        dco_noise.noise_parts(path)


def test_noise_file_without_total_fails(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW.replace("\tonoise_spectrum", "\tonoise_other"))
    with pytest.raises(measure.MeasurementError):
        dco_noise.noise_parts(path)


def test_truncated_noise_file_fails(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW[:-20])
    with pytest.raises(measure.MeasurementError):
        dco_noise.noise_parts(path)


def test_noise_on_klu_fails():
    dco_noise.require_sparse("Using SPARSE 1.3 as Direct Linear Solver", "deck")
    with pytest.raises(spicerun.SimulationError):
        dco_noise.require_sparse("Using KLU as Direct Linear Solver", "deck")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        dco_noise.noise_parts(tmp_path / "absent.raw")


# DECKS

def test_ports_follow_the_code():
    nets = dco_noise.port_nets(0b1011011, 2).split()
    assert len(nets) == 55
    # a high port connects its capacitor, so coarse bits that are zero connect
    assert nets[:7] == ["0", "vdd", "0", "0", "vdd", "0", "0"]
    assert nets[-2:] == ["0", "0"] and nets[-3] == "vdd"


def test_kick_source_carries_the_charge():
    text = dco_noise.kick_source([1e-9], [1e-15], width=2e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, times) == pytest.approx(1e-15)
