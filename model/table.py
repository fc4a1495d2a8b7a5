import sys

STEP = 500
OFFSET = 30


def decision(rest, code):
    sign, magnitude = code >> 8, code & 0xFF
    trimmed = rest + STEP * magnitude if sign else rest - STEP * magnitude
    return int(trimmed + OFFSET > 0)


def expected(rest):
    first = decision(rest, 0)
    sign = 0 if first else 1
    magnitude = max(m for m in range(256) if decision(rest, sign << 8 | m) == first)
    return sign << 8 | magnitude


def rests():
    found = list(range(-50000, 50001, 50))
    found += [-20, -5, 5, 20]
    for magnitude in (1, 2, 63, 64, 100, 127, 128, 255):
        for threshold in (STEP * magnitude - OFFSET, -STEP * magnitude - OFFSET):
            found += [threshold - 1, threshold + 1]
    found += [sign * rest for rest in (64000, 70000, 100000, 128000, 140000, 200000) for sign in (1, -1)]
    return sorted(set(found))


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.table OUT_FILE", file=sys.stderr)
        return 2
    lines = [f"cases {len(rests())}"]
    for rest in rests():
        vector = sum(decision(rest, code) << code for code in range(512))
        lines.append(f"{rest} {expected(rest):03x} {vector:0128x}")
    with open(arguments[0], "w") as table:
        table.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
