"""Bank code that puts the LO nearest a target, from the LO at two codes and the tank's 1/f^2 law."""

import math

from .waves import MeasureError

LO_TARGET = 1575.42e6
CODE_MAX = 255


def pick_code(code_a, f_a, code_b, f_b, target=LO_TARGET):
    """The nearest whole code, within 0 to 255, on the line through (code, 1/f^2) at the two codes.

    The bank adds the same unit capacitance at each step of the code, so 1/f^2 of the LC tank is
    close to linear in the code. A code outside the range is clamped.
    """
    if code_a == code_b or not (f_a > 0 and f_b > 0 and target > 0):
        raise MeasureError("two distinct codes with positive frequencies are needed")
    if not (math.isfinite(f_a) and math.isfinite(f_b)):
        raise MeasureError("the frequencies must be finite")
    y_a, y_b, y_target = f_a ** -2, f_b ** -2, target ** -2
    if y_b == y_a or (y_b - y_a) * (code_b - code_a) < 0:
        raise MeasureError(f"the LO does not fall as the code rises ({f_a / 1e6:.1f} MHz at {code_a}, "
                           f"{f_b / 1e6:.1f} MHz at {code_b})")
    code = code_a + (y_target - y_a) * (code_b - code_a) / (y_b - y_a)
    return int(min(max(round(code), 0), CODE_MAX))
