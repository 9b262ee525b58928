import math


def choose_code(corner_of_code, target=2.0e6, bits=3):
    """Pick the trim code whose corner is nearest the target, in ratio.

    corner_of_code(code) simulates one code and returns its -3 dB corner in Hz.
    The corner must fall as the code rises. Returns (code, corners) where
    corners maps every code simulated to its corner, in the order simulated.
    """
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target must be positive, not {target}")
    top = (1 << bits) - 1
    corners = {}

    def corner(code):
        if code not in corners:
            try:
                value = float(corner_of_code(code))
            except (TypeError, ValueError):
                raise ValueError(f"code {code}: corner is not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"code {code}: corner {value} is not a positive number")
            corners[code] = value
        return corners[code]

    # SUCCESSIVE APPROXIMATION
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if corner(trial) >= target:
            code = trial

    # NEIGHBOURS
    # Code 0 is never a trial, so it is simulated here when every trial was low.
    candidates = [code] if code == top else [code, code + 1]
    for candidate in candidates:
        corner(candidate)

    # MONOTONIC CHECK
    order = sorted(corners)
    for lower, upper in zip(order, order[1:]):
        if not corners[upper] < corners[lower]:
            raise ValueError(
                f"corner does not fall with code: {corners[lower]:.6g} Hz at code {lower}, "
                f"{corners[upper]:.6g} Hz at code {upper}"
            )

    best = min(candidates, key=lambda candidate: abs(math.log(corners[candidate] / target)))
    return best, corners
