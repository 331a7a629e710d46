"""Build and run the Icarus benches and print their totals."""
import re
import subprocess
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
BUILD = TB.parent / "build" / "tb"
BENCHES = ["tb_tdc_decode", "tb_loop_filter", "tb_reset", "tb_loop", "tb_sequence"]


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        return None
    return int(found[0])


def main():
    build = subprocess.run(["make", "-s", "-C", str(TB), "build"], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        print("build failed", file=sys.stderr)
        return 1

    failures = 0
    unknown = None
    for bench in BENCHES:
        result = subprocess.run(["vvp", "-n", str(BUILD / f"{bench}.vvp")],
                                capture_output=True, text=True, timeout=600)
        (BUILD / f"{bench}.log").write_text(result.stdout + result.stderr)
        count = figure(result.stdout, "failures")

        # A bench that stops early or prints no total counts as one failure.
        if result.returncode != 0 or count is None:
            count = max(count or 0, 1)
        failures += count
        print(f"{bench}: {count} failed")
        if bench == "tb_reset":
            unknown = figure(result.stdout, "unknown_outputs")

    print(f"failures = {failures}")
    if unknown is None:
        print("tb_reset printed no unknown_outputs", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0 if failures == 0 and unknown == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
