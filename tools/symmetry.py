"""Mirror imbalance of the extracted capacitances of a drawn integrator.

The two halves of each drawn integrator are routed as mirror images about the block's vertical axis,
so every coupling that touches a net of a differential pair should equal the coupling between the
partner nets. A coupling that is missing from the netlist counts as zero. The pairs are those of the
block's layout script (layout/BLOCK.py), integrator1 unless --block names another.
"""

import argparse
import ast
import os
import sys

from merge_parallel import NetlistError, logical_lines, value

LAYOUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout")


def block_pairs(block):
    """the PAIRS table of the block's layout script, read without running it"""
    path = os.path.join(LAYOUT, f"{block}.py")
    try:
        with open(path) as handle:
            tree = ast.parse(handle.read(), path)
    except (OSError, SyntaxError) as error:
        raise NetlistError(f"cannot read the pairs of {block}: {error}")
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(isinstance(target, ast.Name) and target.id == "PAIRS" for target in node.targets):
            try:
                return [tuple(pair) for pair in ast.literal_eval(node.value)]
            except ValueError:
                break
    raise NetlistError(f"{path} has no literal PAIRS table")


def statements(text):
    """the netlist's statements as lists of lower-case words, comments dropped before continuations are joined"""
    kept = [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*")]
    return [line.lower().split() for line in logical_lines("\n".join(kept))]


def farads(text):
    farad = value(text)
    if farad < 0:
        raise NetlistError(f"negative capacitance: {text}")
    return farad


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
    parser.add_argument("--block", default="integrator1", help="drawn block whose layout script gives the pairs")
    parser.add_argument("--pair", action="append", default=[], metavar="PLUS:MINUS",
                        help="mirror pair replacing the block's table (repeat for more pairs)")
    args = parser.parse_args()
    try:
        if not args.netlist:
            raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
        if args.pair:
            if not all(item.count(":") == 1 for item in args.pair):
                raise NetlistError("a pair is written PLUS:MINUS")
            pairs = [tuple(item.lower().split(":")) for item in args.pair]
        else:
            pairs = block_pairs(args.block)
        mirror = mirror_map(pairs)

        try:
            with open(args.netlist) as handle:
                tokens_list = statements(handle.read())
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {args.netlist}: {error}")
        found = couplings(tokens_list)

        # another drawn block's netlist would be compared on the wrong table
        names = [tokens[1] for tokens in tokens_list if tokens[0] == ".subckt" and len(tokens) > 1]
        if not args.pair and names and names[0] != args.block.lower() and os.path.exists(os.path.join(LAYOUT, f"{names[0]}.py")):
            raise NetlistError(f"{args.netlist} holds {names[0]}, not {args.block}")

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
