#!/usr/bin/env python3
"""Logic bench: the reset test in Icarus and the cocotb cases around the plant model."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
import analysis  # noqa: E402

RESULTS = ROOT / "build" / "logic" / "cases.jsonl"


def reset_test():
    """Failed checks and unknown output bits of tb_reset."""
    sources = [ROOT / "tb" / "tb_reset.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "tb_reset.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset",
                                "-o", str(image)] + [str(path) for path in sources],
                               capture_output=True, text=True)
        if build.returncode != 0:
            sys.exit(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    # The reset test's own count goes out under another name, because
    # failures is the sum over the whole bench.
    print(re.sub(r"^(failures|unknown_outputs) = ", r"reset_test_\1 = ", run.stdout, flags=re.MULTILINE), end="")
    try:
        failures = analysis.parse_figure(run.stdout, "failures")
        unknown = analysis.parse_figure(run.stdout, "unknown_outputs")
    except analysis.BenchError as error:
        sys.exit(f"tb_reset stopped with {run.returncode}: {error}\n{run.stderr}")
    return failures, unknown


def cocotb_cases():
    run = subprocess.run([sys.executable, str(ROOT / "tb" / "cocotb" / "run.py"), "--results", str(RESULTS)],
                         capture_output=True, text=True, timeout=1800)
    if not RESULTS.exists():
        sys.exit(f"the cocotb bench did not run ({run.returncode}):\n{run.stdout[-4000:]}{run.stderr[-4000:]}")
    try:
        results = analysis.parse_results(RESULTS.read_text())
    except analysis.BenchError as error:
        sys.exit(f"unreadable case records: {error}")
    for result in results:
        print(result.line())
        for text in result.details:
            print(f"    {text}")

    # A figure is printed only where its case measured it, so a start-up that
    # never locks leaves start_up_cycles unmeasured rather than zero.
    for result in results:
        for name, value in result.figures.items():
            print(f"{name} = {value}")
    return sum(not result.passed for result in results)


def main():
    reset_failures, unknown = reset_test()
    case_failures = cocotb_cases()
    print(f"failures = {reset_failures + case_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
