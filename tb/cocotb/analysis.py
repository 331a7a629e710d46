"""Decoding, measurement and result records of the cocotb logic bench."""
import json
from dataclasses import dataclass, field

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIOS = (12, 14, 16, 18, 20)

CASES = (
    "lock_from_reset",
    "relock_all_ratio_changes",
    "unreachable_band",
    "bands_at_range_ends",
    "reference_loss",
    "slow_feedback_clock",
    "gain_ramp",
    "half_changed_divider_states",
    "drift_ramps",
    "ratio_change_after_drift",
    "register_port",
    "lock_in_noise",
    "start_up_across_plants",
    "gain_trim",
    "gain_trim_clipped",
    "start_up_ring_phases",
    "start_up_restart_lag",
)

# Johnson sequences of the divider, s0 first in each string
JOHNSON = {
    6: "10000 11000 11100 01100 00100 00000",
    7: "10000 11000 11100 11110 01110 00110 00010",
    8: "10000 11000 11100 11110 01110 00110 00010 00000",
    9: "10000 11000 11100 11110 11111 01111 00111 00011 00001",
    10: "10000 11000 11100 11110 11111 01111 00111 00011 00001 00000",
}

# STATUS fields
STATUS_FIELDS = {
    "locked": (0, 1),
    "lor": (1, 1),
    "cal_done": (2, 1),
    "cal_fail": (3, 1),
    "on_bypass": (4, 1),
    "state": (5, 4),
    "ratio": (9, 3),
}

GAIN_WORDS = {0b0000: 6, 0b0001: 7, 0b0010: 8, 0b0011: 9, 0b0100: 10}


class BenchError(ValueError):
    pass


# CODES AND REGISTERS

def thermometer_count(word, width=48):
    """Units set in a thermometer word that fills from bit 0."""
    word = int(word)
    if word < 0 or word >> width:
        raise BenchError(f"{word:#x} does not fit {width} bits")
    if word & (word + 1):
        raise BenchError(f"{word:#x} is not a thermometer code")
    return bin(word).count("1")


def sign_extend(value, bits):
    value = int(value) & ((1 << bits) - 1)
    return value - (1 << bits) if value >> (bits - 1) else value


def status_fields(word):
    word = int(word)
    if word < 0 or word >> 16:
        raise BenchError(f"status {word:#x} does not fit 16 bits")
    return {name: (word >> low) & ((1 << width) - 1) for name, (low, width) in STATUS_FIELDS.items()}


def band_fields(word):
    """Coarse code and integrator word in fine units of a BAND register."""
    word = int(word)
    if word < 0 or word >> 16:
        raise BenchError(f"band {word:#x} does not fit 16 bits")
    return word >> 9, (word & 0x1FF) / 8


def gain_code(word):
    try:
        return GAIN_WORDS[int(word)]
    except KeyError:
        raise BenchError(f"{int(word):04b} is not a TDA gain setting") from None


def ratio_of(select):
    if not 0 <= select < len(RATIOS):
        raise BenchError(f"ratio select {select} is outside 0..4")
    return RATIOS[select]


# DIVIDER STATES

def johnson_patterns(modulus):
    """Divider states in count order, each an int with bit i = s_i."""
    if modulus not in JOHNSON:
        raise BenchError(f"no Johnson sequence for M = {modulus}")
    return [sum(int(bit) << index for index, bit in enumerate(text)) for text in JOHNSON[modulus].split()]


def half_changed_patterns(modulus):
    """Patterns a sample can catch on the step that changes two bits."""
    patterns = johnson_patterns(modulus)
    found = []
    for position, pattern in enumerate(patterns):
        following = patterns[(position + 1) % modulus]
        changed = pattern ^ following
        if bin(changed).count("1") == 2:
            low = changed & -changed
            for bit in (low, changed ^ low):
                found.append((pattern ^ bit, position, (position + 1) % modulus))
    return found


def is_neighbour(position, before, after, modulus):
    return position % modulus in (before % modulus, after % modulus)


# TIMING

def feedback_error(reference_time, rising_edges, window=REFERENCE_PERIOD / 2):
    """Nearest feedback rising edge minus the reference edge, positive when late."""
    if not rising_edges:
        raise BenchError("no feedback edge")
    nearest = min(rising_edges, key=lambda time: abs(time - reference_time))
    if abs(nearest - reference_time) > window:
        raise BenchError(f"no feedback edge within {window * 1e12:.0f} ps of the reference edge")
    return nearest - reference_time


def first_index(flags, start=0):
    """Index of the first true flag at or after start, or None."""
    for index in range(start, len(flags)):
        if flags[index]:
            return index
    return None


def runs(values):
    """Consecutive equal values as (value, start, length)."""
    found = []
    for index, value in enumerate(values):
        if found and found[-1][0] == value:
            found[-1][2] += 1
        else:
            found.append([value, index, 1])
    return [tuple(entry) for entry in found]


def relative_error(measured, true):
    if true == 0:
        raise BenchError("relative error against zero")
    return (measured - true) / true


def ratio_tour(count=len(RATIOS)):
    """Ratio selects that take every ordered change exactly once, starting at 0."""
    remaining = {node: [other for other in range(count) if other != node] for node in range(count)}
    stack, tour = [0], []
    while stack:
        node = stack[-1]
        if remaining[node]:
            stack.append(remaining[node].pop())
        else:
            tour.append(stack.pop())
    return tour[::-1]


# RESULT RECORDS

@dataclass
class CaseResult:
    name: str
    passed: bool
    reason: str
    details: tuple = ()
    figures: dict = field(default_factory=dict)

    def line(self):
        return f"case {self.name}: {'PASS' if self.passed else 'FAIL'} ({self.reason})"


def result_record(name, passed, reason, details=(), figures=None):
    if name not in CASES:
        raise BenchError(f"unknown case {name!r}")
    return json.dumps({"case": name, "passed": bool(passed), "reason": str(reason), "details": list(details),
                       "figures": dict(figures or {})})


def valid_figures(figures):
    return (isinstance(figures, dict) and all(
        isinstance(key, str) and key.isidentifier() and isinstance(value, (int, float))
        and not isinstance(value, bool) for key, value in figures.items()))


def parse_results(text):
    """Case results from the bench's record file, one JSON object a line."""
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, passed, reason = record["case"], record["passed"], record["reason"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"line {number} is not a case record: {error}") from None
        details = record.get("details", [])
        figures = record.get("figures", {})
        if (name not in CASES or not isinstance(passed, bool) or not isinstance(reason, str)
                or not isinstance(details, list) or not all(isinstance(text, str) for text in details)
                or not valid_figures(figures)):
            raise BenchError(f"line {number} is not a case record")
        if name in results:
            raise BenchError(f"case {name} reported twice")
        results[name] = CaseResult(name, passed, reason, tuple(details), figures)
    return [results.get(name, CaseResult(name, False, "did not run")) for name in CASES]


def parse_figure(text, name):
    """The single value of a `name = number` line."""
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise BenchError(f"expected one {name} line, found {len(found)}")
    try:
        return int(found[0])
    except ValueError:
        raise BenchError(f"{name} is not an integer: {found[0]!r}") from None
