"""Two-step converter transfer and the decoder's phase word."""
import math

from .parameters import GAIN_CODES

PHASE_LIMIT = 52
FIRST_CAL_CODE = 3
LAST_CAL_CODE = 10


def gain_code(word):
    """Gain code 6..10 from the 4-bit g port, which holds the code minus 6 in binary."""
    if not 0 <= word <= 4:
        raise ValueError(f"gain word {word:04b} is not 0000..0100")
    return 6 + word


def amplifier_gain(params, code):
    """Fine steps a coarse stage at a gain code: the tda bench's shape scaled to the in-converter gain at 8."""
    if code not in GAIN_CODES:
        raise ValueError(f"gain code {code} is not 6..10")
    shape = params["tda_gain"]
    return params["tdc_gain"] * shape[code - 6] / shape[8 - 6]


def convert(params, error_s, code=8, cal=False):
    """(n, m) for a feedback edge error_s after the reference edge (late positive).

    None for error_s means no feedback edge in the window, which reads late.
    """
    taps, fine_taps = params["coarse_taps"], params["fine_taps"]
    if error_s is None:
        return taps, fine_taps
    stage = params["stage_ps"] * 1e-12
    delay = error_s - params["tdc_offset_ps"] * 1e-12 + params["zero_stages"] * stage
    coarse = min(max(math.floor(delay / stage), 0), taps)
    gain = amplifier_gain(params, code)
    if cal:
        return coarse, _cal_fine(params, coarse, gain)
    fine = math.floor((delay - coarse * stage) / stage * gain)
    return coarse, min(max(fine, 0), fine_taps)


def _cal_fine(params, coarse, gain):
    # The zero residue sits mid-bin of its reading at code 8 and the one-stage residue
    # adds each pair's own span, so both readings of the table come back at code 8.
    if not FIRST_CAL_CODE <= coarse <= LAST_CAL_CODE:
        return 0
    pair = (coarse - FIRST_CAL_CODE) // 2
    zero = params["cal_zero_stage"][pair]
    span = params["cal_one_stage"][pair] - zero
    residue = (zero + 0.5) / params["tdc_gain"]
    if coarse % 2:
        residue += span / params["tdc_gain"]
    return min(max(math.floor(residue * gain), 0), params["fine_taps"])


def thermometers(coarse, fine):
    return (1 << coarse) - 1, (1 << fine) - 1


def phase(coarse, fine):
    """Decoded phase in fine LSBs, 8 n + m - 52, saturated as tdc_decode does."""
    return min(max(8 * coarse + fine - PHASE_LIMIT, -PHASE_LIMIT), PHASE_LIMIT)
