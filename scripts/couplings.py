import argparse
import re
import sys
from pathlib import Path

from scripts.deck import logical_lines

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*")

# summing node, output and Cg plate A of each half
HALVES = {"p": ("SP", "OUTP", "AP"), "n": ("SN", "OUTN", "AN")}
# plate A's charge to any net but these goes into Cf with that of Cg, since these move with it or count in the sums
MOVING = {"SP", "SN", "OUTP", "OUTN", "AP", "AN"}


def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    """Wiring capacitance between each pair of nets, in F, from the C elements of a netlist. Devices such as the
    MIM capacitors are instances (X) and do not count. Returns ({pair: farads}, nets seen)."""
    pairs, nets = {}, set()
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            nets.update(word.upper() for word in words[2:] if "=" not in word)
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {line}")
            a, b = words[1].upper(), words[2].upper()
            nets.update((a, b))
            pair = frozenset((a, b))
            pairs[pair] = pairs.get(pair, 0.0) + value(words[3])
    if not pairs:
        raise ValueError(f"{path} holds no capacitors")
    return pairs, nets


def fixed(pairs, net):
    """Wiring capacitance from a net to every net outside MOVING, in F."""
    return sum(farads for pair, farads in pairs.items() if net in pair and not (pair - {net}) <= MOVING)


def couplings(path):
    """The couplings of each half that add to Cf, their weighted sum 2 C(S,OUT) + C(S,A) + C(A,OUT), and plate A
    to the fixed nets, in fF."""
    pairs, nets = read(path)
    found = {}
    for half, (summing, output, plate) in HALVES.items():
        missing = [net for net in (summing, output, plate) if net not in nets]
        if missing:
            raise ValueError(f"{path} has no net {', '.join(missing)}")
        between = {}
        for a, b in ((summing, output), (summing, plate), (plate, output)):
            between[a, b] = pairs.get(frozenset((a, b)), 0.0) * 1e15
            found[f"{a.lower()}_{b.lower()}_ff"] = between[a, b]
        found[f"{half}_sum_ff"] = 2 * between[summing, output] + between[summing, plate] + between[plate, output]
    for _, _, plate in HALVES.values():
        found[f"{plate.lower()}_fixed_ff"] = fixed(pairs, plate) * 1e15
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Couplings between summing node, output and Cg plate A, and plate A to the fixed nets")
    parser.add_argument("netlist", nargs="?", default="build/extracted/lilcap_core.spice")
    parser.add_argument("--max", type=float, help="fail if either half's weighted sum exceeds this, in fF")
    args = parser.parse_args(argv)
    try:
        found = couplings(args.netlist)
    except (OSError, ValueError) as problem:
        print(f"couplings: {problem}", file=sys.stderr)
        return 2
    for name, figure in found.items():
        print(f"{name} = {figure:.3f}")
    over = [half for half in HALVES if args.max is not None and found[f"{half}_sum_ff"] > args.max]
    if over:
        print(f"couplings: weighted sum above {args.max} fF on the {' and '.join(over)} half", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
