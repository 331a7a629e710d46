import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
import loop_gains  # noqa: E402

# K, alpha and rho of the typical corner with a 1.12 ps LSB and 1.69 MHz a unit
GAIN = 1.51
ALPHA = 7 / 64
RHO = 12 / 4096


def test_settling_first_correction_has_the_right_sign_and_delay():
    phases = loop_gains.settling(ALPHA, RHO, GAIN, 10.0, 0.0, 6)
    # the load edge and the next edge see the same error, then the phase falls
    assert phases[0] == pytest.approx(10.0)
    assert phases[1] == pytest.approx(10.0)
    assert phases[2] == pytest.approx(10.0 - GAIN * (ALPHA + RHO) * 10.0)


def test_settling_preset_offset_moves_the_phase_by_the_loop_gain():
    phases = loop_gains.settling(ALPHA, RHO, GAIN, 0.0, 0.5, 3)
    assert phases[1] == pytest.approx(-GAIN * 0.5)


def test_settling_closes_on_zero_whatever_the_sign():
    for start in (15.0, -15.0):
        phases = loop_gains.settling(ALPHA, RHO, GAIN, start, 0.0, 400)
        assert abs(phases[-1]) < 1e-3


def test_preset_offset_cancels_the_slow_mode():
    start = 13.0
    offset = loop_gains.preset_offset(ALPHA, RHO, GAIN, start)
    # about 0.03 LSB a cycle against each LSB of start, lowering the word for a late start
    assert GAIN * offset / start == pytest.approx(-0.032, abs=0.004)
    plain = loop_gains.settling(ALPHA, RHO, GAIN, start, 0.0, 40)[-16:].mean()
    offset_run = loop_gains.settling(ALPHA, RHO, GAIN, start, offset, 40)[-16:].mean()
    assert plain < -1.0
    assert abs(offset_run) < 0.1


def test_preset_offset_follows_the_start_sign_and_size():
    late = loop_gains.preset_offset(ALPHA, RHO, GAIN, 10.0)
    early = loop_gains.preset_offset(ALPHA, RHO, GAIN, -20.0)
    assert early == pytest.approx(-2 * late)
    assert late < 0


def test_settling_needs_two_cycles():
    with pytest.raises(ValueError):
        loop_gains.settling(ALPHA, RHO, GAIN, 10.0, 0.0, 1)


def test_loop_settings_uses_the_measured_lsb():
    import loop
    fit = {"fine_step": 1.69e6, "f_nominal": 4e9, "count_at_target": 24.3}
    fine = loop.loop_settings(fit, 1.12e-12)
    coarse = loop.loop_settings(fit, 2.24e-12)
    assert fine["loop_gain"] == pytest.approx(2 * coarse["loop_gain"])
    assert fine["loop_gain"] == pytest.approx(16 * 1.69e6 / (16e18 * 1.12e-12))
    assert fine["preset"] / 8 == pytest.approx(24.3 + fine["offset"])
    assert 13e-12 < fine["start_error"] < 17e-12
    assert abs(fine["predicted_mean"]) < 0.1e-12
    assert fine["plain_mean"] < -1e-12
    assert 8e6 < fine["bandwidth"] < 15e6
