"""The comparator's decision for every rest difference and code, from the model at the corner, for the logic bench.

Written as 'cases N', then one line a rest: the rest in 0.01 fF, the code that a search must end on, and 512 bits of
decisions (bit k for code k, in hex). The code that a search must end on is found by trying every magnitude, not by a
search: the sign from the decision at code 0, then the largest magnitude whose decision is still the code-0 one.
"""

import sys

import numpy as np
from scipy.optimize import brentq

from model import bench, charge
from model.simulate import Corner, DeckError

CODES = 512
UNIT = 1e-17                       # 0.01 fF, the table's unit of rest
STEP = 5e-15                       # nominal change of C+ - C- a code step, for brackets alone


def thresholds(circuit):
    """Rest difference, in farads, at which the output crosses zero, for each code."""
    found = np.zeros(CODES)
    for code in range(CODES):
        sign, magnitude = code >> 8, code & 0xFF
        guess = -STEP * magnitude if sign else STEP * magnitude

        def output(rest):
            return charge.sample(circuit, rest, 0.0, code, samples=1)

        # MIM corners move a step by 10%
        span = 0.2 * abs(guess) + 40e-15
        low, high = guess - span, guess + span
        if output(low) * output(high) > 0:
            raise DeckError(f"code {code:03x}: the output does not cross zero between {low * 1e15:g} and "
                            f"{high * 1e15:g} fF")
        found[code] = brentq(output, low, high, xtol=1e-19)
    return found


def rests(limits):
    """The rests of the table in 0.01 fF: a 0.5 fF grid over +-500 fF, the sign boundary, both sides of some codes'
    thresholds, and rests past the range, which must end on full code."""
    found = set(range(-50000, 50001, 50))
    found.update((-20, -5, 5, 20))
    for code in (1, 2, 63, 64, 100, 127, 128, 255, 256 + 1, 256 + 64, 256 + 100, 256 + 128, 256 + 255):
        centre = int(round(limits[code] / UNIT))
        found.update((centre - 1, centre + 1))
    found.update(sign * rest for rest in (64000, 70000, 100000, 128000, 140000, 200000) for sign in (1, -1))
    return sorted(found)


def expected(decisions):
    first = decisions[0]
    sign = 0 if first else 1
    magnitude = max(m for m in range(256) if decisions[sign << 8 | m] == first)
    return sign << 8 | magnitude


def lines(limits):
    out = []
    for rest in rests(limits):
        decisions = [int(rest * UNIT > limit) for limit in limits]
        vector = sum(bit << code for code, bit in enumerate(decisions))
        out.append(f"{rest} {expected(decisions):03x} {vector:0128x}")
    return [f"cases {len(out)}", *out]


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.table OUT_FILE", file=sys.stderr)
        return 2
    try:
        limits = thresholds(bench.build(Corner()))
        if np.any(np.diff(limits[:256]) <= 0) or np.any(np.diff(limits[256:]) >= 0):
            # the search assumes each magnitude bit moves the output one way; say so if the model disagrees
            print("note: the model's thresholds are not monotonic in the magnitude")
    except (DeckError, ValueError) as error:
        print(f"error: comparator table: {error}")
        return 1
    with open(arguments[0], "w") as table:
        table.write("\n".join(lines(limits)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
