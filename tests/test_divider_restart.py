import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_restart  # noqa: E402
import measure  # noqa: E402

VDD = 0.7


def step(time, at, rising=True, width=20e-12):
    """A logic pin with one linear edge centred on at."""
    level = np.clip((time - at) / width + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def clock(time, period, first_rise):
    """Square wave whose rises fall on first_rise + k * period."""
    return np.where(((time - first_rise) / period) % 1.0 < 0.5, VDD, 0.0)


TIME = np.arange(0.0, 4e-9, 0.1e-12)


def test_instant_is_the_common_midpoint():
    pins = [step(TIME, 2e-9), step(TIME, 2e-9)]
    assert divider_restart.instant(TIME, pins, VDD, 0.0) == pytest.approx(2e-9, abs=0.1e-12)


def test_instant_finds_falls_apart_from_rises():
    pin = step(TIME, 1e-9, rising=False)
    assert divider_restart.instant(TIME, [pin], VDD, 0.0, "fall") == pytest.approx(1e-9, abs=0.1e-12)
    with pytest.raises(measure.MeasurementError):
        divider_restart.instant(TIME, [pin], VDD, 0.0, "rise")


def test_instant_rejects_pins_that_do_not_move_together():
    pins = [step(TIME, 2e-9), step(TIME, 2.01e-9)]
    with pytest.raises(measure.MeasurementError):
        divider_restart.instant(TIME, pins, VDD, 0.0)


def test_first_after_gives_the_delay_to_the_next_edge():
    edges = np.array([1.0e-9, 2.15e-9, 2.4e-9])
    assert divider_restart.first_after(edges, 2.0e-9, 0.5e-9) == pytest.approx(0.15e-9)
    assert divider_restart.first_after(edges, 2.0e-9, 0.5e-9) != pytest.approx(0.3e-9, rel=0.1)


def test_first_after_fails_without_an_edge_in_time():
    with pytest.raises(measure.MeasurementError):
        divider_restart.first_after(np.array([1.0e-9, 3.0e-9]), 2.0e-9, 0.5e-9)
    with pytest.raises(measure.MeasurementError):
        divider_restart.first_after(np.array([]), 2.0e-9, 0.5e-9)


def test_running_period_of_a_known_clock():
    edges = measure.edges(TIME, clock(TIME, 250e-12, 0.11e-9), VDD / 2, "rise")
    assert divider_restart.running_period(edges, 0.1e-9, 1.5e-9) == pytest.approx(250e-12, rel=1e-3)


def test_running_period_needs_two_periods():
    with pytest.raises(measure.MeasurementError):
        divider_restart.running_period(np.array([1e-9, 1.25e-9, 1.5e-9]), 1.1e-9, 2e-9)


def test_phase_counts_from_the_last_edge_before():
    edges = np.array([1.0e-9, 1.25e-9, 1.5e-9])
    assert divider_restart.phase(edges, 1.3e-9, 250e-12) == pytest.approx(0.2)
    with pytest.raises(measure.MeasurementError):
        divider_restart.phase(edges, 0.9e-9, 250e-12)


def test_spread_and_its_minimum_input():
    assert divider_restart.spread([1.0e-10, 1.3e-10, 1.1e-10]) == pytest.approx(0.3e-10)
    with pytest.raises(measure.MeasurementError):
        divider_restart.spread([1.0e-10])


def test_pin_pwl_centres_its_edges():
    text = divider_restart.pin_pwl([(1e-9, 0), (5e-9, 1)], 1, VDD)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(1e-9, times, levels) == pytest.approx(VDD / 2)
    assert np.interp(5e-9, times, levels) == pytest.approx(VDD / 2)
    assert levels[0] == pytest.approx(VDD) and levels[-1] == pytest.approx(VDD)


def test_fill_leaves_no_field_and_sets_the_codes():
    pins = {"bias_en": ([], 1), "dco_en": ([], 1), "div_rst_n": ([(1e-9, 1)], 0)}
    text = divider_restart.fill("h.sp", "n.sp", VDD, 91, 8, pins, 2e-9, "x.dat")
    assert "@" not in text
    ports = next(line for line in text.splitlines() if line.startswith("xdco ")).split()
    assert ports[6:13] == ["coarse_off", "coarse_on", "coarse_off", "coarse_off", "coarse_on", "coarse_off", "coarse_off"]
    divider = next(line for line in text.splitlines() if line.startswith("xdivider ")).split()
    assert divider[4:8] == ["code_hi", "code_lo", "code_lo", "code_lo"]
    with pytest.raises(divider_restart.RestartError):
        divider_restart.fill("h.sp", "n.sp", VDD, 91, 8, {**pins, "en": ([], 1)}, 2e-9, "x.dat")


def test_release_times_step_the_ring_phase_by_an_eighth():
    period = 250e-12
    times = divider_restart.release_times(2e-9, period, 0.5e-9, 0.9e-9)
    assert len(times) == 8
    steps = np.diff(times)
    assert np.all(steps >= 1.4e-9)
    assert np.allclose((steps / period) % 1.0, 1 / 8)


def test_halts_pause_in_order_and_end_on_the_last():
    before, after = divider_restart.halts(["time > 1e-9 when v(a) < 0.1", "v(a) > 0.6"])
    assert before == "stop when time > 1e-9 when v(a) < 0.1"
    assert after.splitlines() == ["delete all", "stop when v(a) > 0.6", "resume"]
    assert divider_restart.halts([]) == ("", "")


def test_corner_follows_the_header_title(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow temp=-40\n.temp -40\n")
    assert divider_restart.corner(header) == "slow"
    header.write_text("* nominal\n")
    with pytest.raises(divider_restart.RestartError):
        divider_restart.corner(header)


def test_every_corner_has_three_codes_and_a_settling_time():
    assert set(divider_restart.SETTLE) == set(divider_restart.CODES)
    for corner, codes in divider_restart.CODES.items():
        assert [codes[label][1] for label in ("low", "mid", "high")] == [6, 8, 10]
        assert codes["low"][0] < codes["mid"][0] < codes["high"][0]
        assert divider_restart.SETTLE[corner] >= divider_restart.DIVIDER_LEAD


def test_settled_period_takes_the_last_count_before_the_stop():
    edges = np.concatenate([np.arange(0.0, 10e-9, 250.1e-12), 10e-9 + np.arange(0.0, 10e-9, 250e-12)])
    period, change = divider_restart.settled_period(edges, 19.9e-9, 16, 1e-9)
    assert period == pytest.approx(250e-12, rel=1e-9)
    assert change == pytest.approx(0.0, abs=1e-9)


def test_settled_period_fails_while_the_period_still_moves():
    periods = 250e-12 * (1 + 1e-2 * np.exp(-np.arange(80) / 20))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(measure.MeasurementError):
        divider_restart.settled_period(edges, edges[-1] + 1e-12, 16, 0.0)
    settled = np.arange(0.0, 20e-9, 250e-12)
    with pytest.raises(measure.MeasurementError):
        divider_restart.settled_period(settled, 19.9e-9, 16, 12e-9)


def test_grid_lag_counts_with_the_period_before_the_stop():
    rises = [1.4e-9, 5.45e-9, 9.5e-9, 13.56e-9]
    period = 250e-12
    assert divider_restart.grid_lag(rises, 1.0e-9, 3, 16, period) == pytest.approx(0.5e-9, abs=1e-15)
    assert divider_restart.grid_lag(rises, 1.0e-9, 4, 16, period) == pytest.approx(0.56e-9, abs=1e-15)
    assert divider_restart.grid_lag(rises, 1.0e-9, 1, 16, period) == pytest.approx(0.4e-9, abs=1e-15)


def test_grid_lag_needs_enough_rises():
    with pytest.raises(measure.MeasurementError):
        divider_restart.grid_lag([1.4e-9, 5.4e-9], 1.0e-9, 3, 16, 250e-12)
    with pytest.raises(measure.MeasurementError):
        divider_restart.grid_lag([0.5e-9, 0.9e-9], 1.0e-9, 1, 16, 250e-12)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_lag_line_recovers_fixed_part_and_slope(order):
    periods = np.array([335.0, 251.0, 201.0])
    lags = 196.0 + 0.97 * periods
    fixed, slope = divider_restart.lag_line(periods[list(order)], lags[list(order)])
    assert fixed == pytest.approx(196.0, abs=1e-6)
    assert slope == pytest.approx(0.97, abs=1e-9)


def test_lag_line_rejects_one_code_or_garbled_input():
    with pytest.raises(measure.MeasurementError):
        divider_restart.lag_line([250.0], [438.0])
    with pytest.raises(measure.MeasurementError):
        divider_restart.lag_line([250.0, 250.0], [438.0, 440.0])
    with pytest.raises(measure.MeasurementError):
        divider_restart.lag_line([250.0, 335.0], [438.0])
