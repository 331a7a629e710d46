#!/usr/bin/env python3
"""Reset test of the loop logic in Icarus: outputs left unknown after reset."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    sources = [ROOT / "tb" / "tb_reset.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "tb_reset.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset",
                                "-o", str(image)] + [str(path) for path in sources],
                               capture_output=True, text=True)
        if build.returncode != 0:
            sys.exit(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    # The reset test's own failure count is not the logic bench's, which
    # must include the calibration cases, so it is printed under its own name.
    print(re.sub(r"^failures = ", "reset_test_failures = ", run.stdout, flags=re.MULTILINE), end="")
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 and not found:
        sys.exit(f"tb_reset stopped with {run.returncode}:\n{run.stderr}")
    if len(found) != 1:
        sys.exit("tb_reset printed no single unknown_outputs line")


if __name__ == "__main__":
    main()
