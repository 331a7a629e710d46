"""Sampled loop at the reference rate: transfer functions, gains and a time-domain run."""
import numpy as np
from scipy import optimize, signal

from . import dco, tdc

REFERENCE_HZ = 250e6
ALPHA_SCALE = 64        # 6 fractional bits
RHO_SCALE = 4096        # 12 fractional bits
WORD_FRACTION = 16      # delta-sigma on the word's 4 fractional bits


def loop_gain(ratio, fine_step_hz, frequency_hz, lsb_s):
    """Fine LSBs of phase per fine unit per reference cycle, K = N df / (f^2 LSB)."""
    return ratio * fine_step_hz / (frequency_hz ** 2 * lsb_s)


# TRANSFER FUNCTIONS

def open_loop(alpha, rho, gain, reference_hz=REFERENCE_HZ):
    """L(z) = K (alpha + rho / (1 - 1/z)) z^-2 / (1 - 1/z).

    The filter is alpha + rho / (1 - 1/z), the DCO integrates phase, and the
    falling-edge sample with codes applied on the next rising edge adds z^-2.
    In powers of z this is K ((alpha + rho) z - alpha) / (z (z - 1)^2).
    """
    numerator = gain * np.array([alpha + rho, -alpha])
    denominator = np.polymul([1.0, 0.0], np.polymul([1.0, -1.0], [1.0, -1.0]))
    return signal.dlti(numerator, denominator, dt=1 / reference_hz)


def closed_loop_system(alpha, rho, gain, reference_hz=REFERENCE_HZ):
    """T(z) = L / (1 + L), reference phase to feedback phase."""
    loop = open_loop(alpha, rho, gain, reference_hz)
    return signal.dlti(loop.num, np.polyadd(loop.den, loop.num), dt=1 / reference_hz)


def closed_loop(alpha, rho, gain, frequency_hz, reference_hz=REFERENCE_HZ):
    """Complex closed-loop response at frequency_hz (scalar or array)."""
    system = closed_loop_system(alpha, rho, gain, reference_hz)
    # freqz takes powers of 1/z, so the shorter numerator is aligned on the right
    numerator = np.pad(system.num, (len(system.den) - len(system.num), 0))
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    _, response = signal.freqz(numerator, system.den, worN=frequency, fs=reference_hz)
    return response if np.ndim(frequency_hz) else response[0]


def bandwidth_and_peaking(alpha, rho, gain, reference_hz=REFERENCE_HZ):
    """-3 dB frequency in Hz and peaking in dB of the closed loop."""
    frequency = np.linspace(1e4, reference_hz / 2, 50001)
    magnitude = np.abs(closed_loop(alpha, rho, gain, frequency, reference_hz))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("closed loop never falls 3 dB below unity")

    # refine both on the grid's neighbours
    def excess(point):
        return abs(closed_loop(alpha, rho, gain, point, reference_hz)) - 1 / np.sqrt(2)

    crossing = below[0]
    bandwidth = frequency[crossing]
    if crossing > 0:
        bandwidth = optimize.brentq(excess, frequency[crossing - 1], frequency[crossing], xtol=1.0)
    top = int(np.argmax(magnitude))
    peak = magnitude[top]
    if 0 < top < frequency.size - 1:
        found = optimize.minimize_scalar(
            lambda point: -abs(closed_loop(alpha, rho, gain, point, reference_hz)),
            bounds=(frequency[top - 1], frequency[top + 1]), method="bounded")
        peak = max(peak, -found.fun)
    return bandwidth, 20 * np.log10(peak)


def gains(gain, bandwidth_hz=11.5e6, zeta=1.3, reference_hz=REFERENCE_HZ):
    """alpha and rho giving bandwidth_hz for loop gain K with the loop delay.

    alpha K = 2 zeta w and rho K = w^2, with w found by bisection on the
    sampled response rather than the continuous-time formula, because the
    z^-2 delay raises the bandwidth by about half at these gains.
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


# TIME-DOMAIN LOOP

def corner_gain(params, ratio, coarse, fine_count, code=8, law=None):
    """Loop gain K at a corner's codes, with the fine LSB of the gain code."""
    law = law or dco.FrequencyLaw(params)
    lsb = params["stage_ps"] * 1e-12 / tdc.amplifier_gain(params, code)
    return loop_gain(ratio, law.fine_step(coarse, fine_count), law.frequency(coarse, fine_count), lsb)


def _per_cycle(value, cycles):
    return np.broadcast_to(np.asarray(value, dtype=float), (cycles,))


def simulate(params, ratio, alpha, rho, cycles, coarse, word, start_error_s=0.0, *, code=8,
             proportional=True, supply_frac=0.0, temperature_c=None, rng=None, noise_scale=1.0,
             tdc_jitter_s=0.0, law=None, reference_hz=REFERENCE_HZ):
    """Run the fine loop for a number of reference cycles from a preset word.

    Edge 0 loads the word (fine units, 4 fractional bits) and sees start_error_s,
    the feedback edge minus the reference edge (late positive). Each edge's
    reading updates the filter on the falling edge and its word reaches the DCO
    through the delta-sigma on the next rising edge. supply_frac and
    temperature_c may be scalars or one value a cycle. Noise needs rng, a
    numpy Generator, and scales the corner's phase noise by noise_scale.
    """
    law = law or dco.FrequencyLaw(params)
    period = 1 / reference_hz
    supply = _per_cycle(supply_frac, cycles)
    temperature = None if temperature_c is None else _per_cycle(temperature_c, cycles)
    if rng is not None and noise_scale > 0:
        fractional = dco.FrequencyNoise(params, rng, period, noise_scale).draw(cycles)
        jitter = tdc_jitter_s * rng.standard_normal(cycles)
    else:
        fractional = np.zeros(cycles)
        jitter = np.zeros(cycles)

    error = np.zeros(cycles)
    phase = np.zeros(cycles, dtype=int)
    words = np.zeros(cycles)
    counts = np.zeros(cycles, dtype=int)
    frequency = np.zeros(cycles)

    integrator = float(word)
    applied = float(word)
    modulator = 0
    lead = None                             # DCO cycles past N k at reference edge k
    for edge in range(cycles):
        # delta-sigma onto the thermometer
        quantised = min(max(np.floor(applied * WORD_FRACTION), 0), dco.FINE_UNITS * WORD_FRACTION)
        whole, fraction = divmod(int(quantised), WORD_FRACTION)
        modulator += fraction
        carry = modulator >= WORD_FRACTION
        modulator -= WORD_FRACTION * carry
        counts[edge] = min(whole + carry, dco.FINE_UNITS)
        words[edge] = quantised / WORD_FRACTION
        temperature_now = None if temperature is None else temperature[edge]
        frequency[edge] = law.frequency(coarse, counts[edge]) * dco.drift(params, supply[edge], temperature_now)

        # feedback edge against reference edge
        if lead is None:
            lead = -start_error_s * frequency[edge]
            before = frequency[edge]
        if lead >= 0:
            error[edge] = -lead / before
        else:
            error[edge] = -lead / frequency[edge]
        coarse_code, fine_code = tdc.convert(params, error[edge] + jitter[edge], code)
        phase[edge] = tdc.phase(coarse_code, fine_code)

        # filter on the falling edge, applied on the next rising edge
        integrator = min(max(integrator + rho * phase[edge], 0.0), float(dco.FINE_UNITS))
        applied = integrator + (alpha * phase[edge] if proportional else 0.0)

        lead += frequency[edge] * period * (1 + fractional[edge]) - ratio
        before = frequency[edge]

    return {"error_s": error, "phase": phase, "word": words, "count": counts, "frequency_hz": frequency}
