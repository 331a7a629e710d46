"""Loop filter gains for a target bandwidth from a measured loop gain."""
import argparse

import numpy as np

REFERENCE_HZ = 250e6
ALPHA_SCALE = 64        # 6 fractional bits
RHO_SCALE = 4096        # 12 fractional bits


def loop_gain(ratio, fine_step_hz, frequency_hz, lsb_s):
    """Fine LSBs of phase per fine unit per reference cycle."""
    return ratio * fine_step_hz / (frequency_hz ** 2 * lsb_s)


def closed_loop(alpha, rho, gain, frequency_hz, reference_hz=REFERENCE_HZ):
    """Reference-to-feedback phase response of the sampled loop.

    The filter is alpha + rho / (1 - 1/z), the DCO integrates phase, and the
    falling-edge sample with codes applied on the next rising edge adds 1/z^2.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) / reference_hz)
    accumulator = 1 / (1 - 1 / z)
    open_loop = gain * (alpha + rho * accumulator) * accumulator / z ** 2
    return open_loop / (1 + open_loop)


def bandwidth_and_peaking(alpha, rho, gain, reference_hz=REFERENCE_HZ):
    frequency = np.linspace(1e4, reference_hz / 2, 50001)
    magnitude = np.abs(closed_loop(alpha, rho, gain, frequency, reference_hz))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("closed loop never falls 3 dB below unity")
    return frequency[below[0]], 20 * np.log10(magnitude.max())


def gains(gain, bandwidth_hz=11.5e6, zeta=1.3, reference_hz=REFERENCE_HZ):
    """alpha and rho giving bandwidth_hz for loop gain K with the loop delay.

    alpha K = 2 zeta w and rho K = w^2, with w found by bisection on the
    sampled response rather than the continuous-time formula, because the
    1/z^2 delay raises the bandwidth by about half at these gains.
    """
    if gain <= 0:
        raise ValueError("loop gain must be positive")
    low, high = 1e-4, 0.5
    for _ in range(60):
        omega = (low + high) / 2
        found, _ = bandwidth_and_peaking(2 * zeta * omega / gain, omega ** 2 / gain, gain, reference_hz)
        if found > bandwidth_hz:
            high = omega
        else:
            low = omega
    alpha = 2 * zeta * omega / gain
    rho = omega ** 2 / gain
    alpha_code = int(round(alpha * ALPHA_SCALE))
    rho_code = int(round(rho * RHO_SCALE))
    if not (1 <= alpha_code <= 255 and 1 <= rho_code <= 255):
        raise ValueError(f"codes out of range: alpha {alpha_code}, rho {rho_code}")
    return {
        "alpha": alpha,
        "rho": rho,
        "alpha_code": alpha_code,
        "rho_code": rho_code,
        "quantised": bandwidth_and_peaking(alpha_code / ALPHA_SCALE, rho_code / RHO_SCALE, gain, reference_hz),
    }


# START FROM PRESET CODES

def _transition(alpha, rho, gain):
    """State (e[k], e[k-1], I[k-1]) to the next, with u[k] = I[k] + alpha e[k-1]."""
    return np.array([
        [1.0, -gain * (alpha + rho), -gain],
        [1.0, 0.0, 0.0],
        [0.0, rho, 1.0],
    ])


def settling(alpha, rho, gain, start_error, preset_offset, cycles):
    """Phase in LSB at each reference edge of a start from preset codes.

    Edge 0 loads the preset, preset_offset units from the word that holds
    the phase, with start_error LSB at the TDC. The first correction is
    applied on edge 1 from the phase of edge 0.
    """
    if cycles < 2:
        raise ValueError("a start needs at least two cycles")
    state = np.array([start_error - gain * preset_offset, start_error, preset_offset])
    phases = [start_error, state[0]]
    step = _transition(alpha, rho, gain)
    while len(phases) < cycles:
        state = step @ state
        phases.append(state[0])
    return np.array(phases)


def preset_offset(alpha, rho, gain, start_error):
    """Integrator preset, in fine units from the holding word, that leaves the slow mode unexcited.

    Without it the integrator gathers rho times the fast transient's area
    and the phase then creeps back over the slow mode, which outlasts a
    40-cycle run. The offset is chosen so that the state after the load
    has no component along the slowest eigenvector.
    """
    values, left = np.linalg.eig(_transition(alpha, rho, gain).T)
    slowest = int(np.argmax(np.abs(values)))
    if abs(values[slowest].imag) > 1e-12:
        raise ValueError("the slowest mode is oscillatory, so one offset cannot cancel it")
    weight = left[:, slowest].real
    # weight . (E - K d, E, d) = 0
    denominator = weight[2] - gain * weight[0]
    if abs(denominator) < 1e-12 * np.abs(weight).max():
        raise ValueError("the preset does not reach the slow mode")
    return -(weight[0] + weight[1]) * start_error / denominator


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
