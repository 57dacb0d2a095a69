"""Conditions under which the trim bench, and the model after it, run the tester's procedure."""
from tester.procedure import CODE_MAX, CODE_MIN

# With nominal devices code 0 is already the best, so the readings also start 12 steps to either side.
START_CODES = (-12, 0, 12)
INSERTIONS = (27.0, 90.0)  # C
READING_ERROR = 20e-6      # V, the tester's stated accuracy on each reading
# Signs of the error on VREF, VBE1 and VBE2 at the first insertion, each reversed at the second. VBE1 and VBE2 take
# opposite signs, because errors of one sign would cancel in their difference.
ERROR_PATTERNS = {"a": (1, 1, -1), "b": (-1, -1, 1)}
CHOSEN = (0, "a")          # the start and pattern whose code a sample is counted under
NEAR_END = 2               # steps from either end of the range


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def choice_name(start, pattern):
    """The figure under which the trim bench prints the code chosen from one start with one error pattern."""
    return f"code_start_{label(start)}_{pattern}"


CHOICE_NAMES = tuple(choice_name(start, pattern) for start in START_CODES for pattern in ERROR_PATTERNS)


def near_end(code_low, code_high):
    return code_low <= CODE_MIN + NEAR_END or code_high >= CODE_MAX - NEAR_END
