"""Loop parameters of one corner, read from corners/<corner>.toml."""
import math
import tomllib
from pathlib import Path

CORNERS = Path(__file__).resolve().parent / "corners"
CAL_PAIRS = 4
GAIN_CODES = range(6, 11)

# SCHEMA
TEXT = {"corner"}
INTEGERS = {"band_at_4ghz", "coarse_taps", "fine_taps"}
NUMBERS = {
    "supply_v", "temperature_c",
    "lowest_frequency_ghz", "highest_frequency_ghz", "fine_unit_mhz", "fine_unit_fit_mhz",
    "least_fine_range_steps", "largest_coarse_step_pct", "supply_sensitivity",
    "temperature_up_ppm", "temperature_down_ppm", "bias_settle_ns", "bias_start_error_pct",
    "phase_noise_dbc", "ring_thermal_dbc", "ring_flicker_dbc", "bias_noise_dbc", "flicker_corner_khz",
    "divider_delay_ps", "restart_delay_ps", "restart_periods", "release_delay_ps", "ring_start_bias_ns",
    "stage_ps", "tdc_gain", "fine_lsb_ps", "zero_stages", "tdc_offset_ps", "tdc_valid_ps", "tdc_window_ps",
}
LISTS = {
    "tda_gain": (float, len(GAIN_CODES)),
    "cal_one_stage": (int, CAL_PAIRS),
    "cal_zero_stage": (int, CAL_PAIRS),
}
POSITIVE = {
    "supply_v", "lowest_frequency_ghz", "highest_frequency_ghz", "fine_unit_mhz", "fine_unit_fit_mhz",
    "least_fine_range_steps", "largest_coarse_step_pct", "bias_settle_ns", "flicker_corner_khz",
    "divider_delay_ps", "restart_delay_ps", "release_delay_ps", "ring_start_bias_ns",
    "stage_ps", "tdc_gain", "fine_lsb_ps", "zero_stages", "tdc_valid_ps",
    "tdc_window_ps", "band_at_4ghz", "coarse_taps", "fine_taps",
}


class ParameterError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be an integer, not {value!r}")
    return value


def _check(table, source):
    known = TEXT | INTEGERS | NUMBERS | set(LISTS)
    missing = sorted(known - set(table))
    unknown = sorted(set(table) - known)
    if missing or unknown:
        raise ParameterError(f"{source}: missing {missing}, unknown {unknown}")
    params = {"corner": table["corner"]}
    if not isinstance(params["corner"], str):
        raise ParameterError(f"{source}: corner must be a string")
    for name in INTEGERS:
        params[name] = _integer(name, table[name])
    for name in NUMBERS:
        params[name] = _number(name, table[name])
    for name, (kind, length) in LISTS.items():
        values = table[name]
        if not isinstance(values, list) or len(values) != length:
            raise ParameterError(f"{source}: {name} must be a list of {length}")
        convert = _integer if kind is int else _number
        params[name] = [convert(name, value) for value in values]
    for name in POSITIVE:
        if params[name] <= 0:
            raise ParameterError(f"{source}: {name} must be positive")

    # cross-checks
    if params["lowest_frequency_ghz"] >= params["highest_frequency_ghz"]:
        raise ParameterError(f"{source}: the lowest frequency is not below the highest")
    if params["coarse_taps"] != 12 or params["fine_taps"] != 11:
        raise ParameterError(f"{source}: the converter has 12 coarse and 11 fine taps")
    if any(gain <= 0 for gain in params["tda_gain"]) or sorted(params["tda_gain"]) != params["tda_gain"]:
        raise ParameterError(f"{source}: tda_gain must rise with the code")
    lsb = params["stage_ps"] / params["tdc_gain"]
    if abs(lsb / params["fine_lsb_ps"] - 1) > 1e-3:
        raise ParameterError(f"{source}: fine_lsb_ps {params['fine_lsb_ps']} is not stage_ps over tdc_gain ({lsb:.4f})")
    for one, zero in zip(params["cal_one_stage"], params["cal_zero_stage"]):
        if not 0 <= zero < one <= params["fine_taps"]:
            raise ParameterError(f"{source}: cal readings {one}/{zero} out of order or range")
    return params


def load(corner, directory=CORNERS):
    """Parameters of a corner as a plain dict, with the units in the key names."""
    path = Path(directory) / f"{corner}.toml"
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    params = _check(table, path.name)
    if params["corner"] != corner:
        raise ParameterError(f"{path.name}: holds corner {params['corner']!r}")
    return params
