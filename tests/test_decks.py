import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
import measure  # noqa: E402


def stepped_clock(segments, step=1e-12, vdd=0.7):
    """A sine clock holding each (duration, frequency) in turn, with a steady 1 mA drawn."""
    time = np.arange(0.0, sum(duration for duration, _ in segments), step)
    frequency = np.zeros_like(time)
    start = 0.0
    for duration, value in segments:
        frequency[(time >= start) & (time < start + duration)] = value
        start += duration
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    return {"time": time, "out": vdd / 2 * (1 + np.sin(2 * np.pi * phase)),
            "supply": np.full_like(time, -1e-3)}


# DCO POINTS

def test_point_results_known_frequencies_in_order():
    wave = stepped_clock([(3e-9, 4e9), (3e-9, 2e9)])
    windows = [(0.5e-9, 2.9e-9), (3.5e-9, 5.9e-9)]
    results = dco.point_results(wave, [(1, 0), (0, 0)], windows, 0.7, 2, "test")
    assert [point for point, _, _ in results] == [(1, 0), (0, 0)]
    assert results[0][1] == pytest.approx(4e9, rel=1e-4)
    assert results[1][1] == pytest.approx(2e9, rel=1e-4)
    assert results[0][2] == pytest.approx(0.7e-3)


def test_point_results_window_without_enough_edges_fails():
    wave = stepped_clock([(3e-9, 4e9)])
    with pytest.raises(measure.MeasurementError):
        dco.point_results(wave, [(0, 0)], [(0.5e-9, 0.9e-9)], 0.7, 2, "test")
    with pytest.raises(measure.MeasurementError):
        dco.point_results(wave, [(0, 0)], [(4e-9, 5e-9)], 0.7, 2, "test")


def test_max_step_follows_the_shortest_period():
    periods = {(0, 0): 500e-12, (127, 48): 125e-12}
    assert dco.max_step(list(periods), periods.get) == pytest.approx(125e-12 / dco.POINTS_PER_PERIOD)
    assert dco.max_step([(0, 0)], periods.get) == pytest.approx(500e-12 / dco.POINTS_PER_PERIOD)
    with pytest.raises(ValueError):
        dco.max_step([(0, 0)], lambda point: -1e-12)


def test_deck_groups_keep_order_and_every_point_once():
    points = dco.sweep_order()
    groups = dco.deck_groups(points)
    assert len(groups) == 8
    assert [point for group in groups for point in group] == points
    few = dco.deck_groups(points[:3])
    assert [point for group in few for point in group] == points[:3]
    assert len(few) == dco.JOBS


def test_sweep_decks_hold_neighbouring_bands():
    for group in dco.deck_groups(dco.sweep_order()):
        codes = sorted({code for code, _ in group})
        assert codes == list(range(codes[0], codes[0] + 16))


# DCO FIGURES

def test_fine_range_in_coarse_steps_known_ratios():
    low = [3.00e9, 3.10e9, 3.15e9]
    high = [3.20e9, 3.25e9, 3.30e9]
    ratios = dco.fine_range_in_coarse_steps(low, high)
    assert ratios == pytest.approx([2.0, 3.0])


def test_fine_range_in_coarse_steps_fails_on_a_band_below_its_neighbour():
    with pytest.raises(measure.MeasurementError):
        dco.fine_range_in_coarse_steps([3.1e9, 3.0e9], [3.3e9, 3.2e9])
    with pytest.raises(measure.MeasurementError):
        dco.fine_range_in_coarse_steps([3.1e9], [3.3e9])


def test_range_margins_both_ends():
    low_pct, high_pct = dco.range_margins([2.7e9, 4.0e9], [2.9e9, 5.5e9])
    assert low_pct == pytest.approx(10.0)
    assert high_pct == pytest.approx(10.0)
    low_pct, high_pct = dco.range_margins([3.3e9], [4.5e9])
    assert low_pct == pytest.approx(-10.0)
    assert high_pct == pytest.approx(-10.0)
    with pytest.raises(measure.MeasurementError):
        dco.range_margins([], [])


def test_one_sided_changes_keep_their_signs():
    raised, lowered = dco.one_sided(4.0e9, 4.04e9, 3.98e9, 1.0)
    assert raised == pytest.approx(0.01)
    assert lowered == pytest.approx(0.005)
    raised, lowered = dco.one_sided(4.0e9, 3.96e9, 4.02e9, 20.0)
    assert raised == pytest.approx(-0.0005)
    assert lowered == pytest.approx(-0.00025)
    with pytest.raises(measure.MeasurementError):
        dco.one_sided(0.0, 1.0, 1.0, 1.0)


def test_worse_side_in_both_orders():
    assert measure.worst([1.2, -1.9]) == -1.9
    assert measure.worst([-1.9, 1.2]) == -1.9
    assert measure.worst([0.3, 0.5]) == 0.5


def test_fine_span_in_millivolts():
    # 1.9 % a % of 0.7 V at 4 GHz is 10.86 MHz a mV, so 82 MHz spans 7.55 mV
    span = dco.fine_span(82e6, 4e9, 0.019, 0.1 / 0.7)
    assert span == pytest.approx(82e6 / (0.019 * 4e9 * 0.1 / 0.7))
    assert span == pytest.approx(7.55, abs=0.01)
    assert dco.fine_span(82e6, 4e9, -0.019, 0.1 / 0.7) == pytest.approx(span)
    with pytest.raises(measure.MeasurementError):
        dco.fine_span(82e6, 4e9, 0.0, 1.0)
