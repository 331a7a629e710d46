import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
BUILD = ROOT / "build" / "tb"
BENCHES = ["tb_tdc_decode", "tb_loop_filter", "tb_reset", "tb_loop", "tb_sequence"]

# Listed miss (signoff/pending, logic_tb_sequence): the SystemVerilog start-up
# bench's behavioural oscillator and converter have not followed the start-up
# that the cocotb bench runs, and its N = 18 acquisition ends in cal_fail.
SEQUENCE_MISS = pytest.mark.xfail(reason="tb_sequence start-up ends in cal_fail (listed miss)", strict=False)

sys.path.insert(0, str(TB))
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "-C", str(TB), "build"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return BUILD


def run_bench(built, bench):
    result = subprocess.run(["vvp", "-n", str(built / f"{bench}.vvp")],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figure(text, name):
    found = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


@pytest.mark.parametrize("bench", [pytest.param(bench, marks=SEQUENCE_MISS) if bench == "tb_sequence" else bench
                                   for bench in BENCHES])
def test_bench_passes(built, bench):
    status, text = run_bench(built, bench)
    assert status == 0, text
    assert "FAIL" not in text, text
    assert figure(text, "failures") == 0, text


def test_reset_leaves_no_unknown_output(built):
    status, text = run_bench(built, "tb_reset")
    assert status == 0, text
    assert figure(text, "unknown_outputs") == 0


def test_closed_loop_settles_and_prints_every_cycle(built):
    status, text = run_bench(built, "tb_loop")
    assert status == 0, text
    phases = [int(value) for value in re.findall(r"^cycle +\d+ phase +(-?\d+)", text, re.MULTILINE)]
    assert len(phases) == 100
    assert 12 <= phases[0] <= 14          # 20 ps in 1.5 ps steps
    assert max(abs(value) for value in phases[-32:]) <= 3


def compile_loop(target, sources, parameters=()):
    models = [TB / name for name in ("dco_model.sv", "divider_model.sv", "tdc_model.sv")]
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "tb_loop", "-o", str(target)]
    command += [f"-Ptb_loop.{name}={value}" for name, value in parameters]
    command += [str(TB / "tb_loop.sv"), *map(str, models), *map(str, sources)]
    subprocess.run(command, check=True)
    return subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("parameters", [
    [("FINE_STEP_HZ", "1.092e6")],        # loop gain 22 % low
    [("FINE_STEP_HZ", "1.68e6")],         # loop gain 20 % high
    [("INITIAL_PS", "-20.0")],
    [("INITIAL_PS", "100.0")],            # starts saturated
    [("RATIO", "6"), ("FREQUENCY_HZ", "3.0e9"), ("FINE_STEP_HZ", "1.05e6")],
    [("RATIO", "10"), ("FREQUENCY_HZ", "5.0e9"), ("FINE_STEP_HZ", "1.75e6")],
], ids=["gain_low", "gain_high", "early", "saturated", "n12", "n20"])
def test_closed_loop_settles_over_gain_and_start(tmp_path, parameters):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    result = compile_loop(tmp_path / "tb_loop.vvp", rtl, parameters)
    assert result.returncode == 0, result.stdout[-3000:]
    assert figure(result.stdout, "failures") == 0


def test_closed_loop_bench_catches_a_wrong_sign(built, tmp_path):
    """The loop bench must fail when the proportional path has the wrong sign."""
    source = (ROOT / "rtl" / "loop_filter.sv").read_text()
    broken = source.replace("integral_update}) + (integral_only", "integral_update}) - (integral_only")
    broken = broken.replace("integral}) + step", "integral}) - step")
    assert broken.count(" - (integral_only") == 1 and broken.count("}) - step") == 1
    (tmp_path / "loop_filter.sv").write_text(broken)
    rtl = [tmp_path / "loop_filter.sv"]
    rtl += [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "loop_filter.sv"]
    result = compile_loop(tmp_path / "tb_loop.vvp", rtl)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_synthesis_is_clean(tmp_path):
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    result = subprocess.run(["yosys", "-p", f"read_slang {sources}; synth -top pll_ctrl"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    problems = re.findall(r"^(Warning|ERROR).*$", result.stdout, re.MULTILINE)
    assert not problems, problems


def test_cosim_wrapper_compiles_with_settings(tmp_path):
    import cosim
    target = cosim.compile_logic(tmp_path, ALPHA=15, RHO=25, RATIO=9)
    assert target.is_file()
    with pytest.raises(cosim.CosimError):
        cosim.compile_logic(tmp_path, GAMMA=1)


def test_cosim_ports_fit_the_icarus_shim():
    """Each d_cosim port must stay within 32 bits and match the node lists."""
    import cosim
    text = (TB / "pll_ctrl_cosim.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"^\s*(?:input|output)\s+logic\s+\[(\d+):0\]", text, re.MULTILINE)]
    assert widths and max(widths) <= 32
    assert widths[0] == len(cosim.INPUTS)
    assert sum(widths[1:]) == len(cosim.OUTPUTS)


def test_gains_meet_the_bandwidth():
    import loop_gains
    gain = loop_gains.loop_gain(16, 1.4e6, 4e9, 1.5e-12)
    assert gain == pytest.approx(0.9333, rel=1e-3)
    result = loop_gains.gains(gain)
    assert (result["alpha_code"], result["rho_code"]) == (12, 20)
    bandwidth, peaking = result["quantised"]
    assert bandwidth == pytest.approx(11.5e6, rel=0.03)
    assert peaking == pytest.approx(0.97, abs=0.05)
    # a loop gain half as large needs twice the gains
    half = loop_gains.gains(gain / 2)
    assert half["alpha"] == pytest.approx(2 * result["alpha"], rel=1e-3)
    with pytest.raises(ValueError):
        loop_gains.gains(-1.0)


def test_cosim_runs_in_ngspice_with_the_right_sign(tmp_path):
    """pll_ctrl clocked by ngspice: a late phase must raise the fine count."""
    import numpy as np
    import cosim
    import spicerun
    vvp = cosim.compile_logic(tmp_path)
    # The preset reaches the codes through the register port, which takes
    # LOAD_EDGE edges after the reset synchroniser instead of one.
    delay = cosim.LOAD_EDGE - 2
    inputs = {"clk_ref": "clk_ref", "rst_n": "rst_n"}
    inputs.update({f"qc{bit}": "high" if bit < 8 else "low" for bit in range(12)})
    inputs.update({f"qf{bit}": "high" if bit < 1 else "low" for bit in range(11)})
    probes = [f"fine{bit}" for bit in range(48)] + [f"phase{bit}" for bit in range(8)]
    deck = "\n".join([
        "* d_cosim check",
        ".param vdd=0.7 rspread=1 cspread=1 cwire=0.15f",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Rhigh vdd high 1k",
        "Rlow low vss 1k",
        "Vref ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
        "Rref ref_src clk_ref 100",
        "Vrst rst_src 0 pwl(0 0 9n 0 9.02n {vdd})",
        "Rrst rst_src rst_n 1k",
        cosim.logic_deck(vvp, inputs=inputs, probes=probes),
        ".control",
        f"tran 2p {80 + 4 * delay}n 0 2p",
        "wrdata cosim.dat " + " ".join(f"v(d2a_{name})" for name in probes),
        "echo deck done",
        ".endc",
        ".end",
    ]) + "\n"
    spicerun.run(deck, tmp_path, "cosim")
    columns = spicerun.read_wrdata(tmp_path / "cosim.dat", probes)
    counts, phases = [], []
    for cycle in range(4 + delay, 19 + delay):
        index = int(np.searchsorted(columns["time"], (cycle * 4 + 3.5) * 1e-9))
        counts.append(sum(columns[f"fine{bit}"][index] > 0.35 for bit in range(48)))
        phases.append(cosim.word_at(columns, "phase", 8, 0.35, index))
    assert phases[-1] == 8 * 8 + 1 - 52
    assert counts[0] == 24                    # the preset, 24.0
    assert min(counts[-5:]) >= 26 and max(counts) <= 30


@SEQUENCE_MISS
def test_runner_prints_totals():
    result = subprocess.run([sys.executable, str(TB / "run.py")], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_cosim_deck_rejects_wrong_ports(tmp_path):
    import cosim
    vvp = cosim.compile_logic(tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.logic_deck(vvp, inputs={"fine3": "net"})
    with pytest.raises(cosim.CosimError):
        cosim.logic_deck(vvp, codes={"qc3": "net"})
    with pytest.raises(cosim.CosimError):
        cosim.logic_deck(tmp_path / "missing", inputs={"clk_ref": "clk"})
    deck = cosim.logic_deck(vvp, inputs={"clk_ref": "clk"}, codes={"fine0": "f0_b"})
    assert "Xinv_fine0 vdd vss ci_fine0 f0_b code_inv" in deck
    sensing = next(line for line in deck.splitlines() if line.startswith("Acosim_in "))
    assert sensing.split("]")[0].split().count("cosim_tie") == len(cosim.INPUTS) - 1
    assert sensing.startswith("Acosim_in [clk ")


def test_word_at_reads_signed_and_unsigned_words():
    import cosim
    columns = {f"phase{bit}": [0.7 * ((0b11110011 >> bit) & 1)] for bit in range(8)}
    assert cosim.word_at(columns, "phase", 8, 0.35, 0) == -13
    assert cosim.word_at(columns, "phase", 8, 0.35, 0, signed=False) == 243
    with pytest.raises(cosim.CosimError):
        cosim.word_at(columns, "phase", 9, 0.35, 0)
