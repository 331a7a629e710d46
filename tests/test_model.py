import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import dco, loop, parameters, plant, tdc  # noqa: E402

PERIOD = 4e-9
CORNERS = ("typical", "slow", "fast")


@pytest.fixture(scope="module")
def typical():
    return parameters.load("typical")


def running_plant(params, coarse, fine_count, modulus, restart=400e-9, noise=0.0):
    """Plant with the bias settled and the divider restarted at restart."""
    model = plant.Plant(params, seed=1, noise=noise)
    model.apply(0.0, {"bias_en": 1, "dco_en": 1, "div_rst_n": 0, "coarse": coarse,
                      "fine_count": fine_count, "m": modulus})
    model.apply(restart, {"div_rst_n": 1})
    return model


def rising(edges):
    return np.array([time for time, level in edges if level])


# CORNER TABLES

@pytest.mark.parametrize("corner", CORNERS)
def test_corner_tables_hold_the_same_keys(corner):
    params = parameters.load(corner)
    assert params["corner"] == corner
    with open(parameters.CORNERS / "typical.toml", "rb") as handle:
        assert set(params) == set(tomllib.load(handle))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parameters.load("nominal")
    with pytest.raises(FileNotFoundError):
        parameters.load("typical", tmp_path)


@pytest.mark.parametrize("change", [
    ("stage_ps = 7.5984", ""),
    ("stage_ps = 7.5984", "stage_ps = \"7.5984\""),
    ("stage_ps = 7.5984", "stage_ps = 15.1968"),
    ("tda_gain = [6.65, 7.40, 8.09, 8.71, 9.25]", "tda_gain = [6.65, 7.40, 8.09, 8.71]"),
    ("band_at_4ghz = 91", "band_at_4ghz = 91.0"),
    ("fine_taps = 11", "fine_taps = 11\nspare = 1"),
    ("corner = \"typical\"", "corner = \"slow\""),
])
def test_garbled_corner_fails(tmp_path, change):
    text = (parameters.CORNERS / "typical.toml").read_text()
    old, new = change
    assert old in text
    (tmp_path / "typical.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(parameters.ParameterError):
        parameters.load("typical", tmp_path)


def test_unreadable_corner_fails(tmp_path):
    (tmp_path / "typical.toml").write_text("stage_ps = = 7\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        parameters.load("typical", tmp_path)


# FREQUENCY LAW

@pytest.mark.parametrize("corner", CORNERS)
def test_frequency_law_meets_the_dco_bench(corner):
    params = parameters.load(corner)
    law = dco.FrequencyLaw(params)
    assert law.frequency(0, 0) == pytest.approx(params["lowest_frequency_ghz"] * 1e9, rel=1e-9)
    assert law.frequency(127, 48) == pytest.approx(params["highest_frequency_ghz"] * 1e9, rel=1e-9)
    assert law.band(4e9) == params["band_at_4ghz"]
    assert law.fine_step(params["band_at_4ghz"], 24) == pytest.approx(params["fine_unit_mhz"] * 1e6, rel=1e-3)
    steps = [law.frequency(code + 1, 0) / law.frequency(code, 0) - 1 for code in range(127)]
    assert 100 * max(steps) == pytest.approx(params["largest_coarse_step_pct"], abs=0.1)
    least = min(48 / law.pair_step(code) for code in law.bands_in_use())
    assert least == pytest.approx(params["least_fine_range_steps"], abs=0.01)


def test_carry_steps_are_the_larger(typical):
    law = dco.FrequencyLaw(typical)
    assert typical["band_at_4ghz"] == 91
    # 95 to 96 clears five bits, 96 to 97 none
    assert law.pair_step(95) > 1.05 * law.pair_step(96)
    assert all(law.frequency(code + 1, 0) > law.frequency(code, 0) for code in range(127))


def test_drift_follows_the_measured_sensitivities(typical):
    assert dco.drift(typical, 0.01) == pytest.approx(1.0186)
    assert dco.drift(typical, 0.0, 45.0) == pytest.approx(1 - 524e-6 * 20)
    assert dco.drift(typical, 0.0, 5.0) == pytest.approx(1 + 601e-6 * 20)


def test_noise_level_matches_the_figure_at_1_mhz(typical):
    white, flicker = dco.noise_levels(typical)
    offset = 1e6
    level = 4e9 ** 2 * (white + flicker / offset) / (2 * offset ** 2)
    assert 10 * math.log10(level) == pytest.approx(-79.5, abs=0.01)
    assert flicker / white == pytest.approx(712e3)


# SAMPLED LOOP

def test_loop_gain_of_the_settling_run():
    assert loop.loop_gain(16, 1.7365e6, 4e9, 0.9278e-12) == pytest.approx(1.8716, rel=1e-3)


def test_bandwidth_and_peaking_of_the_nominal_codes():
    bandwidth, peaking = loop.bandwidth_and_peaking(12 / 64, 20 / 4096, 0.933)
    assert bandwidth == pytest.approx(11.47e6, abs=0.01e6)
    assert peaking == pytest.approx(0.97, abs=0.01)
    assert abs(loop.closed_loop(12 / 64, 20 / 4096, 0.933, 1e3)) == pytest.approx(1.0, abs=1e-4)


def test_gains_for_the_nominal_loop_gain():
    result = loop.gains(0.933)
    assert (result["alpha_code"], result["rho_code"]) == (12, 20)


def test_closed_loop_has_the_two_cycle_delay():
    system = loop.closed_loop_system(12 / 64, 20 / 4096, 0.933)
    _, response = system.impulse(n=4)
    assert np.allclose(np.squeeze(response)[:2], 0.0)
    assert np.squeeze(response)[2] == pytest.approx(0.933 * (12 / 64 + 20 / 4096))


def test_time_domain_loop_pulls_a_late_start_in(typical):
    law = dco.FrequencyLaw(typical)
    result = loop.simulate(typical, 16, 6 / 64, 10 / 4096, 40, 91, 24.0, 15e-12)
    assert result["phase"][0] == 12                  # 12.3 ps past the zero, the fine count floored
    assert result["word"][2] > 24.0
    assert abs(result["phase"][-16:].mean()) <= 2
    assert law.frequency(91, 24) == pytest.approx(4e9, rel=1e-9)


def test_time_domain_noise_is_seeded(typical):
    first = loop.simulate(typical, 16, 6 / 64, 10 / 4096, 200, 91, 24.0, rng=np.random.default_rng(5))
    again = loop.simulate(typical, 16, 6 / 64, 10 / 4096, 200, 91, 24.0, rng=np.random.default_rng(5))
    assert np.array_equal(first["phase"], again["phase"])
    assert 1.0 < first["phase"][50:].std() < 6.0


# CONVERTER

def test_conversions_at_known_errors(typical):
    offset = typical["tdc_offset_ps"] * 1e-12
    assert tdc.convert(typical, offset) == (6, 4)
    assert tdc.phase(*tdc.convert(typical, offset + 10e-12)) == 10
    assert tdc.phase(*tdc.convert(typical, offset - 20e-12)) == -21
    assert tdc.phase(*tdc.convert(typical, 200e-12)) == 52
    assert tdc.phase(*tdc.convert(typical, -200e-12)) == -52
    assert tdc.convert(typical, None) == (12, 11)


@pytest.mark.parametrize("corner", CORNERS)
def test_cal_readings_at_code_8(corner):
    params = parameters.load(corner)
    stage = params["stage_ps"] * 1e-12
    offset = params["tdc_offset_ps"] * 1e-12
    readings = {}
    for coarse in range(2, 12):
        error = offset + (coarse - 6.5 + 0.5) * stage
        found, fine = tdc.convert(params, error, 8, cal=True)
        assert found == coarse
        readings[coarse] = fine
    assert readings[2] == readings[11] == 0
    assert [readings[n] for n in (3, 5, 7, 9)] == params["cal_one_stage"]
    assert [readings[n] for n in (4, 6, 8, 10)] == params["cal_zero_stage"]


def test_gain_code_from_word():
    assert [tdc.gain_code(word) for word in (0b0000, 0b0001, 0b0010, 0b0011, 0b0100)] == [6, 7, 8, 9, 10]
    with pytest.raises(ValueError):
        tdc.gain_code(0b0101)


# PLANT

def test_plant_period_at_the_4ghz_codes(typical):
    model = running_plant(typical, 91, 24, 8)
    edges = rising(model.advance(600e-9, 700e-9))
    assert np.allclose(np.diff(edges), 16 / 4e9, atol=1e-15)
    model.apply(700e-9, {"m": 6})
    edges = rising(model.advance(720e-9, 800e-9))
    assert np.allclose(np.diff(edges), 12 / 4e9, atol=1e-15)


def restarted_plant(params, ring_phase=0.0, div2_reset=True, shared_enable=False):
    """Ring and divider stopped at 400 ns and released together at 404 ns, bias left on."""
    model = plant.Plant(params, seed=1, noise=0.0, ring_phase=ring_phase, div2_reset=div2_reset,
                        shared_enable=shared_enable)
    model.apply(0.0, {"bias_en": 1, "dco_en": 1, "div_rst_n": 1, "coarse": 91, "fine_count": 24, "m": 8})
    model.apply(400e-9, {"dco_en": 0, "div_rst_n": 0})
    model.apply(404e-9, {"dco_en": 1, "div_rst_n": 1})
    return model


def first_rise_after(model, time_s):
    return rising(model.advance(time_s, time_s + 20e-9))[0] - time_s


def test_restart_of_ring_and_divider_takes_the_measured_delay(typical):
    model = restarted_plant(typical)
    expected = typical["restart_delay_ps"] * 1e-12 + typical["restart_periods"] / 4e9
    assert first_rise_after(model, 404e-9) == pytest.approx(expected, abs=1e-15)
    later = rising(model.advance(404e-9, 420e-9))
    assert np.allclose(np.diff(later), 16 / 4e9, atol=1e-15)


def test_restart_of_a_parked_ring_ignores_the_ring_phase(typical):
    delays = {first_rise_after(restarted_plant(typical, phase / 8), 404e-9) for phase in range(8)}
    assert max(delays) - min(delays) < 1e-15


@pytest.mark.parametrize("div2_reset, span", [(True, 1), (False, 2)])
def test_divider_release_on_a_running_ring_waits_for_a_clock(typical, div2_reset, span):
    period = 1 / 4e9
    delays = []
    for phase in range(8):
        model = plant.Plant(typical, seed=1, noise=0.0, ring_phase=phase / 8, div2_reset=div2_reset,
                            shared_enable=False)
        model.apply(0.0, {"bias_en": 1, "dco_en": 1, "div_rst_n": 1, "coarse": 91, "fine_count": 24, "m": 8})
        model.apply(400e-9, {"div_rst_n": 0})
        model.apply(404e-9, {"div_rst_n": 1})
        delays.append(first_rise_after(model, 404e-9))
    least = typical["release_delay_ps"] * 1e-12
    assert min(delays) >= least - 1e-15
    assert max(delays) < least + span * period
    assert max(delays) - min(delays) > 0.6 * span * period       # the phases spread over the clock's period


def test_shared_enable_holds_the_ring_for_the_bias(typical):
    params = dict(typical, restart_delay_ps=400.0, ring_start_bias_ns=12.0)
    model = restarted_plant(params, shared_enable=True)
    assert first_rise_after(model, 404e-9) >= 12e-9
    separate = restarted_plant(params)
    assert first_rise_after(separate, 404e-9) < 1e-9


def test_bias_settling_slows_the_oscillator(typical):
    model = plant.Plant(typical, seed=1, noise=0.0)
    model.apply(0.0, {"bias_en": 1, "dco_en": 1, "div_rst_n": 1, "coarse": 91, "fine_count": 24})
    assert model.frequency(100e-9) == pytest.approx(0.8 * 4e9)
    assert model.frequency(300e-9) == pytest.approx(4e9)


@pytest.mark.parametrize("modulus", sorted(plant.SEQUENCES))
def test_johnson_pattern_and_clock_at_each_position(typical, modulus):
    model = running_plant(typical, 91, 24, modulus)
    half = 2 / 4e9
    delay = typical["divider_delay_ps"] * 1e-12
    start = rising(model.advance(500e-9, 520e-9))[0] - delay    # position 0 starts here
    sequence = plant.SEQUENCES[modulus]
    for position in range(2 * modulus):
        sample = start + delay + (position + 0.5) * half
        text = sequence[position % modulus]
        bits = sum(int(digit) << index for index, digit in enumerate(text))
        assert model.state_at(sample) == bits
    fall = {6: 3, 7: 4, 8: 4, 9: 5, 10: 5}[modulus]
    edges = model.advance(start + delay - half / 2, start + delay + (modulus - 0.5) * half)
    assert [level for _, level in edges] == [1, 0]
    assert edges[0][0] == pytest.approx(start + delay, abs=1e-15)
    assert edges[1][0] == pytest.approx(start + fall * half + delay, abs=1e-15)


def test_odd_wrap_reads_a_neighbouring_half_pattern(typical):
    model = running_plant(typical, 91, 24, 7)
    half = 2 / 4e9
    start = rising(model.advance(500e-9, 520e-9))[0] + 7 * half    # a wrap, as s changes
    model.wrap_skew_s = 10e-12
    assert model.state_at(start + 5e-12) == 0b01001                 # 10010, s0 up, s3 not yet down
    model.wrap_skew_s = -10e-12
    assert model.state_at(start + 5e-12) == 0
    assert model.state_at(start + 20e-12) == 0b00001


def test_reset_clears_the_state_and_enable_stops_the_phase(typical):
    model = running_plant(typical, 91, 24, 8)
    model.apply(600e-9, {"div_rst_n": 0})
    assert model.state_at(610e-9) == 0                               # every flop cleared
    assert not rising(model.advance(610e-9, 700e-9)).size
    model.apply(700e-9, {"div_rst_n": 1, "dco_en": 0})
    assert not model.advance(710e-9, 800e-9)
    state = model.state_at(710e-9)
    assert model.state_at(790e-9) == state


def test_plant_conversion_sign_and_no_edge(typical):
    model = running_plant(typical, 91, 24, 8, restart=400e-9)
    first = rising(model.advance(400e-9, 410e-9))[0]
    late = first - 10e-12 - typical["tdc_offset_ps"] * 1e-12
    qc, qf = model.convert(late, 0, 0b0010)
    assert tdc.phase(bin(qc).count("1"), bin(qf).count("1")) == 10
    assert model.phase_error(late) == pytest.approx(10e-12 + typical["tdc_offset_ps"] * 1e-12)
    stopped = plant.Plant(typical, seed=1, noise=0.0)
    assert stopped.convert(1e-6, 0, 0b0010) == (0xFFF, 0x7FF)


def test_law_can_be_placed_at_the_ends(typical):
    model = plant.Plant(typical, seed=1, noise=0.0)
    model.place(5e9, 0, 3)
    assert model.law.frequency(0, 3) == pytest.approx(5e9)
    assert model.law.band(5e9, 3) == 0
    model.place(0.95 * 5e9, 127, 48)
    assert model.law.frequency(127, 48) < 5e9


def test_plant_drift_moves_the_period(typical):
    model = running_plant(typical, 91, 24, 8)
    assert model.drift(0.01, time_s=600e-9) == pytest.approx(1.0186)
    edges = rising(model.advance(620e-9, 700e-9))
    assert np.allclose(np.diff(edges), 16 / (4e9 * 1.0186), atol=1e-15)


def test_plant_noise_is_seeded(typical):
    runs = []
    for seed in (4, 4, 5):
        model = plant.Plant(typical, seed=seed, noise=1.0)
        model.apply(0.0, {"bias_en": 1, "dco_en": 1, "div_rst_n": 1, "coarse": 91, "fine_count": 24})
        runs.append(rising(model.advance(1e-6, 2e-6)))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert np.abs(np.diff(runs[0]) - 4e-9).max() < 20e-12
