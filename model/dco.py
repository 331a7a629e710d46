"""Oscillator frequency law and phase noise fitted to a corner's figures."""
import math

import numpy as np
from scipy import signal

COARSE_CODES = 128
FINE_UNITS = 48
COARSE_BITS = 7
NOISE_OFFSET_HZ = 1e6
FIGURES_HZ = 4e9                       # the fine unit and the phase noise are given here


class FrequencyLaw:
    """Period falling with the switched capacitance of both banks.

    T(c, k) = T0 - B W - E W^2 - D k with W(c) = c - shortfall * ones(c). Every
    coarse capacitor is short of its binary weight by the same fraction of an LSB,
    so a step that clears t low bits is 1 + (t - 1) shortfall LSBs and the carry
    steps are the largest. T0 is the lowest frequency's period, D the fine unit at
    4 GHz, B and E put the highest frequency at code 127 and 4 GHz at the middle
    of band_at_4ghz, and the shortfall gives the least fine range measured to the
    bands that reach 3 to 5 GHz (band 95 at typical, a five-bit carry).
    """

    def __init__(self, params, shortfall=None):
        self.lowest_hz = params["lowest_frequency_ghz"] * 1e9
        self.highest_hz = params["highest_frequency_ghz"] * 1e9
        self.band_at_4ghz = params["band_at_4ghz"]
        self.fine_period_s = params["fine_unit_mhz"] * 1e6 / FIGURES_HZ ** 2
        self.base_period_s = 1 / self.lowest_hz
        self.scale = 1.0
        if shortfall is not None:
            self._fit_coarse(shortfall)
            return

        # bisection on the largest pair step in use, in fine units
        largest = FINE_UNITS / params["least_fine_range_steps"]
        low, high = 0.0, 0.25
        for _ in range(40):
            self._fit_coarse((low + high) / 2)
            if max(self.pair_step(code) for code in self.bands_in_use()) < largest:
                low = self.shortfall
            else:
                high = self.shortfall
        self._fit_coarse(low)

    def _fit_coarse(self, shortfall):
        self.shortfall = shortfall
        top = self.weight(COARSE_CODES - 1)
        middle = self.weight(self.band_at_4ghz)
        matrix = np.array([[top, top ** 2], [middle, middle ** 2]])
        spans = np.array([
            self.base_period_s - 1 / self.highest_hz - FINE_UNITS * self.fine_period_s,
            self.base_period_s - 1 / FIGURES_HZ - FINE_UNITS / 2 * self.fine_period_s,
        ])
        self.coarse_period_s, self.curvature_s = (float(value) for value in np.linalg.solve(matrix, spans))

    def bands_in_use(self, lowest_hz=3.0e9, highest_hz=5.0e9):
        return [code for code in range(COARSE_CODES - 1)
                if self.frequency(code, 0) <= highest_hz and self.frequency(code, FINE_UNITS) >= lowest_hz]

    def weight(self, coarse):
        return coarse - self.shortfall * bin(coarse).count("1")

    def period(self, coarse, fine_count):
        """DCO period in s at coarse 0..127 and fine count 0..48, before scaling."""
        if not (0 <= coarse < COARSE_CODES and 0 <= fine_count <= FINE_UNITS):
            raise ValueError(f"codes out of range: coarse {coarse}, fine count {fine_count}")
        weight = self.weight(coarse)
        return (self.base_period_s - self.coarse_period_s * weight - self.curvature_s * weight ** 2
                - self.fine_period_s * fine_count)

    def frequency(self, coarse, fine_count):
        return self.scale / self.period(coarse, fine_count)

    def fine_step(self, coarse, fine_count):
        """Hz a fine unit at this point."""
        return self.frequency(coarse, fine_count) ** 2 * self.fine_period_s / self.scale

    def pair_step(self, coarse):
        """Step from coarse to coarse + 1 in fine units."""
        return (self.period(coarse, 0) - self.period(coarse + 1, 0)) / self.fine_period_s

    def band(self, frequency_hz, fine_count=FINE_UNITS / 2):
        """Coarse code that puts frequency_hz nearest the given fine count."""
        counts = [(self.period(code, 0) - self.scale / frequency_hz) / self.fine_period_s
                  for code in range(COARSE_CODES)]
        return int(np.argmin(np.abs(np.array(counts) - fine_count)))

    def place(self, frequency_hz, coarse, fine_count):
        """Scale the law so that the given codes give frequency_hz, and return the scale."""
        self.scale = frequency_hz * self.period(coarse, fine_count)
        return self.scale


def drift(params, supply_frac=0.0, temperature_c=None):
    """Frequency multiplier for a supply change (0.01 is 1 % up) and an absolute temperature."""
    supply = 1 + params["supply_sensitivity"] * supply_frac
    if temperature_c is None:
        return supply
    change = temperature_c - params["temperature_c"]
    slope = params["temperature_up_ppm"] if change >= 0 else params["temperature_down_ppm"]
    return supply * (1 + slope * 1e-6 * change)


# PHASE NOISE

def noise_levels(params, total_dbc=None):
    """White and flicker fractional-frequency levels h0 (s) and h-1 (1).

    S_y(f) = h0 + h-1 / f, fitted to the total at 1 MHz and the 1/f^3 corner,
    with L(f) = f0^2 S_y(f) / (2 f^2).
    """
    total = params["phase_noise_dbc"] if total_dbc is None else total_dbc
    corner_hz = params["flicker_corner_khz"] * 1e3
    level = 10 ** (total / 10)
    white = 2 * NOISE_OFFSET_HZ ** 2 * level / (FIGURES_HZ ** 2 * (1 + corner_hz / NOISE_OFFSET_HZ))
    return white, white * corner_hz


class FrequencyNoise:
    """Fractional frequency samples on a fixed time step, continued across calls.

    Flicker is a sum of first-order processes two a decade from the Nyquist
    frequency down to lowest_hz, which keeps the ripple on 1/f under 0.5 dB.
    """

    def __init__(self, params, rng, step_s, scale=1.0, lowest_hz=1e4, total_dbc=None):
        white, flicker = noise_levels(params, total_dbc)
        self.rng = rng
        self.white_rms = scale * math.sqrt(white / (2 * step_s))
        corners = []
        corner = 1 / (2 * step_s)
        while corner > lowest_hz:
            corners.append(corner)
            corner /= math.sqrt(10)
        spacing = math.log(math.sqrt(10))
        # Each Lorentzian h-1 k / fc / (1 + (f/fc)^2) has variance h-1 k pi / 2.
        weight = spacing / (math.pi / 2)
        self.poles = np.array([math.exp(-2 * math.pi * corner * step_s) for corner in corners])
        self.flicker_rms = scale * math.sqrt(flicker * weight * math.pi / 2)
        self.states = self.flicker_rms * rng.standard_normal(len(corners))

    def draw(self, count):
        samples = self.white_rms * self.rng.standard_normal(count)
        for index, pole in enumerate(self.poles):
            drive = self.flicker_rms * math.sqrt(1 - pole ** 2) * self.rng.standard_normal(count)
            path, _ = signal.lfilter([1.0], [1.0, -pole], drive, zi=[pole * self.states[index]])
            self.states[index] = path[-1]
            samples += path
        return samples
