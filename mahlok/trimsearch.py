import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FULL_SCALE = 31
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOT_FINITE = r"[-+]?(?:nan|inf|infinity)"
INTEGER = r"[-+]?\d+"


class OffsetsError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    offset: float  # mV, residual at code
    in_range: bool
    evaluations: list[tuple[int, float]] = field(default_factory=list)


@dataclass
class Verification:
    code: int
    dark: float  # mV at code 0, from the search
    residue: float  # mV at code, measured again
    step: float  # mV, nominal, from the full-scale ends
    step_error: float  # mV, worst neighbour step against the nominal step
    verdict: str  # pass or fail
    reason: str = ""
    evaluations: list[tuple[int, float]] = field(default_factory=list)

    @property
    def limit(self):
        return self.step / 2 + self.step_error


def measured(measure, code):
    value = float(measure(code))
    if not math.isfinite(value):
        raise ValueError(f"measure({code}) returned {value}")
    return value


# SEARCH

def search(measure, lo=-FULL_SCALE, hi=FULL_SCALE):
    """Find the trim code that brings the differential output offset nearest zero.

    measure(code) returns the offset in mV at a code of the signed trim DAC. The
    dark offset at 0 and both end codes are measured first; the code is then
    interpolated linearly on the side whose end offset has the opposite sign,
    and refined by stepping to neighbouring codes while |offset| falls. When
    neither end reaches the opposite sign, the end with the smaller |offset| is
    returned with in_range False. No code is measured twice.
    """
    if not lo < 0 < hi:
        raise ValueError(f"the code range {lo}..{hi} must hold codes on both sides of 0")

    evaluations = []
    offsets = {}

    def offset_at(code):
        if code not in offsets:
            offsets[code] = measured(measure, code)
            evaluations.append((code, offsets[code]))
        return offsets[code]

    # DARK OFFSET AND END CODES
    # The ends are measured even at a dark offset of exactly zero, because verification takes the
    # nominal step from them.
    dark = offset_at(0)
    ends = {end: offset_at(end) for end in (lo, hi)}
    if dark == 0:
        return TrimResult(0, dark, True, evaluations)

    opposite = {end: offset for end, offset in ends.items() if offset * dark <= 0}
    if not opposite:
        end = min(ends, key=lambda code: abs(ends[code]))
        return TrimResult(end, ends[end], False, evaluations)

    # LINEAR PICK
    picks = {round(end * dark / (dark - offset)): end for end, offset in opposite.items()}
    code = min(picks, key=abs)
    side = 1 if picks[code] > 0 else -1

    # NEIGHBOUR STEPS
    first = side if offset_at(code) * dark > 0 else -side
    for step in (first, -first):
        start = code
        while lo <= code + step <= hi and abs(offset_at(code + step)) < abs(offset_at(code)):
            code += step
        if code != start:
            break

    return TrimResult(code, offset_at(code), True, evaluations)


# VERIFICATION

def verify(measure, result, lo=-FULL_SCALE, hi=FULL_SCALE):
    """Measure the picked code and its neighbours again and pass or fail the part."""
    searched = dict(result.evaluations)
    for code in (0, lo, hi):
        if code not in searched:
            raise ValueError(f"the search holds no offset at code {code}")
    dark = searched[0]
    slope = (searched[hi] - searched[lo]) / (hi - lo)
    step = abs(slope)
    direction = 1.0 if slope >= 0 else -1.0

    # PICK AND NEIGHBOURS
    codes = [code for code in (result.code - 1, result.code, result.code + 1) if lo <= code <= hi]
    evaluations = [(code, measured(measure, code)) for code in codes]
    offsets = dict(evaluations)
    residue = offsets[result.code]

    # STEP ERROR
    # Each neighbour step is taken in the DAC's own direction, so a step back counts as the
    # nominal step plus its size, not as a step of the right size.
    steps = [direction * (offsets[code + 1] - offsets[code]) for code in codes[:-1]]
    step_error = max(abs(each - step) for each in steps)

    # VERDICT
    reasons = []
    if step == 0:
        reasons.append(f"the offset is the same at codes {lo} and {hi}, so the DAC does not move it")
    if result.code in (lo, hi) and residue * dark > 0:
        reasons.append(f"code {result.code} is at full scale and leaves {residue:+.3f} mV on the dark offset's side")
    if abs(residue) > step / 2 + step_error:
        reasons.append(f"the residue of {residue:+.3f} mV exceeds {step / 2 + step_error:.3f} mV, half the "
                       f"{step:.3f} mV step plus {step_error:.3f} mV of step error")
    return Verification(result.code, dark, residue, step, step_error, "fail" if reasons else "pass",
                        "; ".join(reasons), evaluations)


def trim_part(measure, lo=-FULL_SCALE, hi=FULL_SCALE):
    """Search, then verify on the same part."""
    result = search(measure, lo, hi)
    return result, verify(measure, result, lo, hi)


# OFFSETS FILE

def read_offsets(path):
    """{code: offset in mV} from a file of 'code offset_mv' lines, with '#' comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise OffsetsError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise OffsetsError(f"{path} can't be read: {failure}") from None

    offsets = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if len(words) != 2 or not re.fullmatch(NUMBER, words[0]) or not re.fullmatch(f"{NUMBER}|{NOT_FINITE}", words[1], re.I):
            raise OffsetsError(f"{where} is not a code and an offset: {line.strip()!r}")
        if not re.fullmatch(INTEGER, words[0]):
            raise OffsetsError(f"{where}: the code {words[0]} is not an integer")
        code, offset = int(words[0]), float(words[1])
        if abs(code) > FULL_SCALE:
            raise OffsetsError(f"{where}: the code {code} is outside -{FULL_SCALE}..{FULL_SCALE}")
        if not math.isfinite(offset):
            raise OffsetsError(f"{where}: the offset {words[1]} is not finite")
        if code in offsets and offsets[code] != offset:
            raise OffsetsError(f"{where}: code {code} is listed again with {offset:g} mV after {offsets[code]:g} mV")
        offsets[code] = offset

    if not offsets:
        raise OffsetsError(f"{path} holds no offsets")
    return offsets


class OffsetsFile:
    """A part's offsets as read from a file, asked for one code at a time like a tester."""

    def __init__(self, path):
        self.path = Path(path)
        self.offsets = read_offsets(self.path)

    def __call__(self, code):
        if code not in self.offsets:
            raise OffsetsError(f"{self.path} holds no offset at code {code}")
        return self.offsets[code]
