"""Build pll_ctrl in Icarus and run the cocotb cases around the plant model."""
import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "logic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=BUILD / "cases.jsonl", help="case record file")
    parser.add_argument("--case", action="append", help="run this case alone (repeatable)")
    args = parser.parse_args()

    # The runner passes sys.path to the simulator's Python, so the cases,
    # the harness and the model package are found from here.
    sys.path[:0] = [str(HERE), str(ROOT)]
    BUILD.mkdir(parents=True, exist_ok=True)
    results = args.results.resolve()
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_ctrl",
                 build_dir=BUILD, build_args=["-Wall", "-Wno-timescale"],
                 timescale=("1ps", "1fs"), always=True)
    runner.test(hdl_toplevel="pll_ctrl", test_module="cases", build_dir=BUILD, test_dir=BUILD,
                testcase=args.case, seed=1, results_xml=str(BUILD / "results.xml"),
                extra_env={"LOGIC_BENCH_RESULTS": str(results), "LOGIC_BENCH_TRACE": os.environ.get("LOGIC_BENCH_TRACE", ""), "COCOTB_LOG_LEVEL":
                           os.environ.get("COCOTB_LOG_LEVEL", "WARNING")})


if __name__ == "__main__":
    main()
