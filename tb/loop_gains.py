"""Loop filter gains for a target bandwidth from a measured loop gain."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.loop import (  # noqa: E402,F401
    ALPHA_SCALE, REFERENCE_HZ, RHO_SCALE, bandwidth_and_peaking, closed_loop, gains, loop_gain,
    preset_offset, settling,
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, help="measured loop gain K")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--fine-step", type=float, default=1.4e6, help="Hz per fine unit")
    parser.add_argument("--frequency", type=float, default=4e9)
    parser.add_argument("--lsb", type=float, default=1.5e-12, help="fine LSB in s")
    parser.add_argument("--bandwidth", type=float, default=11.5e6)
    parser.add_argument("--zeta", type=float, default=1.3)
    args = parser.parse_args()
    gain = args.gain or loop_gain(args.ratio, args.fine_step, args.frequency, args.lsb)
    result = gains(gain, args.bandwidth, args.zeta)
    bandwidth, peaking = result["quantised"]
    print(f"loop_gain = {gain:.4f}")
    print(f"alpha = {result['alpha']:.5f}")
    print(f"rho = {result['rho']:.6f}")
    print(f"alpha_code = {result['alpha_code']}")
    print(f"rho_code = {result['rho_code']}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.2f}")
    print(f"peaking_db = {peaking:.2f}")


if __name__ == "__main__":
    main()
