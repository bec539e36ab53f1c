"""Mirror imbalance of the extracted capacitances of integrator1.

The two halves of the first integrator are routed as mirror images about the block's vertical axis,
so every coupling that touches a net of a differential pair should equal the coupling between the
partner nets. A coupling that is missing from the netlist counts as zero.
"""

import argparse
import os
import re
import sys

# nets of each differential pair; every other net is its own mirror image
PAIRS = [
    ("sump", "sumn"),
    ("outp", "outn"),
    ("aogp", "aogn"),
    ("aocp", "aocn"),
    ("refgp", "refgn"),
    ("refcp", "refcn"),
    ("foldp", "foldn"),
    ("topp", "topn"),
    ("crgp", "crgn"),
    ("crcp", "crcn"),
    ("aop", "aon"),
    ("mp", "mn"),
    ("mp_b", "mn_b"),
    ("d1h", "d1l"),
    ("d1h_b", "d1l_b"),
]

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower().split() for line in lines]


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if value < 0:
        raise NetlistError(f"negative capacitance: {text}")
    return value


def couplings(tokens_list):
    found = {}
    for tokens in tokens_list:
        if not tokens[0].startswith("c"):
            continue
        if len(tokens) != 4:
            raise NetlistError(f"{tokens[0]}: expected name, two nodes and a value, found {' '.join(tokens)}")
        _, first, second, text = tokens
        value = farads(text)
        if first == second:
            continue
        key = frozenset((first, second))
        found[key] = found.get(key, 0.0) + value
    if not found:
        raise NetlistError("no capacitor found")
    return found


def mirror_map(pairs):
    mirror = {}
    for plus, minus in pairs:
        if plus == minus or plus in mirror or minus in mirror:
            raise NetlistError(f"pair {plus}:{minus} repeats a net")
        mirror[plus], mirror[minus] = minus, plus
    return mirror


def imbalances(found, mirror):
    """Yield (difference, side, value, mirror side, mirror value) once for each unordered comparison."""
    done = set()
    for key in found:
        if not any(net in mirror for net in key):
            continue
        nets = sorted(key, key=lambda net: (net not in mirror, net))
        image = [mirror.get(net, net) for net in nets]
        image_key = frozenset(image)
        if image_key == key or frozenset((key, image_key)) in done:
            continue
        done.add(frozenset((key, image_key)))
        value, image_value = found[key], found.get(image_key, 0.0)
        if value < image_value:
            nets, image, value, image_value = image, nets, image_value, value
        yield value - image_value, "-".join(nets), value, "-".join(image), image_value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--pair", action="append", default=[], metavar="PLUS:MINUS",
                        help="mirror pair replacing the product's table (repeat for more pairs)")
    args = parser.parse_args()
    try:
        if not args.netlist:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
        pairs = PAIRS
        if args.pair:
            if not all(item.count(":") == 1 for item in args.pair):
                raise NetlistError("a pair is written PLUS:MINUS")
            pairs = [tuple(item.lower().split(":")) for item in args.pair]
        mirror = mirror_map(pairs)

        try:
            with open(args.netlist) as handle:
                tokens_list = statements(handle.read())
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {args.netlist}: {error}")
        found = couplings(tokens_list)

        # a net of the table that appears nowhere means another netlist or a renamed net
        nodes = {word for tokens in tokens_list for word in tokens[1:]}
        absent = sorted(net for net in mirror if net not in nodes)
        if absent:
            raise NetlistError(f"{args.netlist}: paired nets absent: {' '.join(absent)}")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = list(imbalances(found, mirror))
    worst = max(results, default=None)
    print(f"pair_imbalance_ff = {worst[0] * 1e15 if worst else 0.0:.2f}")
    if worst:
        _, side, value, image, image_value = worst
        print(f"worst: {side} {value * 1e15:.2f} fF against {image} {image_value * 1e15:.2f} fF")
    else:
        print("worst: no coupling to compare")
    print(f"compared = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
