import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402
import tda  # noqa: E402


def points(gain, offset=0.0, deviations=None):
    inputs = [step * 1e-12 for step in (0, 2.5, 5, 7.5, 10, 12.5, 15, 17.5, 20)]
    deviations = deviations or {}
    return [{"input": value, "output": gain * value + offset + deviations.get(index, 0.0)}
            for index, value in enumerate(inputs)]


# TRANSFER

def test_transfer_of_a_straight_line():
    gain, offset, nonlinearity = tda.transfer(points(8.0, 1e-12))
    assert gain == pytest.approx(8.0, rel=1e-6)
    assert offset == pytest.approx(1e-12, abs=1e-18)
    assert nonlinearity == pytest.approx(0.0, abs=1e-6)


def test_transfer_catches_a_factor_of_two():
    gain, _, _ = tda.transfer(points(4.0))
    assert gain != pytest.approx(8.0, rel=0.2)


def test_transfer_refuses_swapped_edges():
    with pytest.raises(measure.MeasurementError):
        tda.transfer(points(-8.0))


def test_nonlinearity_picks_the_worst_in_both_orders():
    # points 0 and 6 (0 and 15 ps) lie outside the fit range, so the line stays at gain 8
    small, large = 1e-12, -3e-12
    first = tda.transfer(points(8.0, deviations={0: small, 6: large}))[2]
    second = tda.transfer(points(8.0, deviations={0: large, 6: small}))[2]
    full_scale = 8.0 * tda.LINEAR_RANGE
    assert first == pytest.approx(100 * large / full_scale, rel=1e-6)
    assert second == pytest.approx(100 * large / full_scale, rel=1e-6)


def test_transfer_needs_points_in_the_fit_range():
    with pytest.raises(measure.MeasurementError):
        tda.transfer(points(8.0)[:1] + points(8.0)[-2:])


def test_transfer_refuses_a_garbled_point():
    garbled = points(8.0)
    garbled[3]["output"] = float("nan")
    with pytest.raises((measure.MeasurementError, ValueError, np.linalg.LinAlgError)):
        tda.transfer(garbled)


# EDGES

def test_one_edge_needs_exactly_one():
    edges = np.array([1e-9, 2e-9, 2.5e-9])
    assert tda.one_edge(edges, 0.5e-9, 1.5e-9, "x") == 1e-9
    with pytest.raises(measure.MeasurementError):
        tda.one_edge(edges, 1.5e-9, 3e-9, "x")
    with pytest.raises(measure.MeasurementError):
        tda.one_edge(edges, 3e-9, 4e-9, "x")


# GAIN CODE

def levels(pwl_text):
    values = pwl_text[len("pwl("):-1].split()
    return [float(value) for value in values[1::2]]


@pytest.mark.parametrize("code, ports", [(6, "0000"), (7, "0001"), (8, "0010"), (9, "0011"), (10, "0100")])
def test_code_words_are_binary(code, ports):
    # the code inverter turns each word bit into its port, listed g3..g0
    words = tda.code_words([(code, 0.0, 1e-9, 0.5e-9, True)], 0.7)
    port_bits = "".join("0" if levels(words[bit])[-1] > 0.35 else "1" for bit in (3, 2, 1, 0))
    assert port_bits == ports


# DECK

def test_deck_refuses_a_netlist_without_the_amplifier(tmp_path):
    netlist = tmp_path / "other.sp"
    netlist.write_text(".subckt other a b\n.ends\n")
    conversions, stop = tda.schedule((8,), False)
    with pytest.raises(spicerun.SimulationError):
        tda.build_deck(tmp_path / "header.sp", netlist, conversions, stop, 0.7, "deck")


def test_deck_refuses_a_missing_testbench(tmp_path, monkeypatch):
    netlist = tmp_path / "tda.sp"
    netlist.write_text(".subckt tda vdd vss in_lead in_lag g3 g2 g1 g0 out_lead out_lag\n.ends\n")
    monkeypatch.setattr(tda, "TESTBENCH", tmp_path / "missing.sp")
    conversions, stop = tda.schedule((8,), False)
    with pytest.raises(spicerun.SimulationError):
        tda.build_deck(tmp_path / "header.sp", netlist, conversions, stop, 0.7, "deck")


def test_deck_caps_the_step_it_is_given(tmp_path):
    netlist = tmp_path / "tda.sp"
    netlist.write_text(".subckt tda vdd vss in_lead in_lag g3 g2 g1 g0 out_lead out_lag\n.ends\n")
    conversions, stop = tda.schedule((8,), False)
    deck = tda.build_deck(tmp_path / "header.sp", netlist, conversions, stop, 0.7, "deck", 1e-12)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and float(tran[0].split()[-1]) == pytest.approx(1e-12)
