"""Wire capacitance of the channel's nets between blocks."""

import sys
from pathlib import Path

# Each net's figure sums every extracted wiring capacitor with the net at one
# end, to the supplies and to every other net, set beside the wire-load MIMs
# that stood in for the drawn wiring before the channel was drawn.

# the removed estimates, as the MIMs' values
ESTIMATES_FF = {"IN": 10.0, "csaout": 5.0, "ta": 3.0, "tb": 3.0}
# the other nets between blocks, which had no estimate; the supplies are left
# out, their figures being mostly the blocks' own decoupling
OTHER_NETS = ["bo", "OUT", "vbp", "vbpb", "vbnk", "vbnd", "vbpd"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WiringError(RuntimeError):
    """A netlist that cannot give the asked figure."""


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    text = text.lower()
    for suffix, scale in SUFFIXES.items():
        if text.endswith(suffix) and not text.endswith("meg"):
            return float(text[:-1]) * scale
    return float(text)


def capacitors(path):
    """(net, net, farads) of every plain capacitor line of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing: run signoff extract signoff/channel.toml first")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: unparsed capacitor line: {line}")
        try:
            found.append((fields[1], fields[2], value(fields[3])))
        except ValueError as error:
            raise WiringError(f"{path}:{number}: unparsed value: {line}") from error
    if not found:
        raise WiringError(f"{path} holds no wiring capacitor")
    return found


def net_totals(path, nets):
    """Per net: total farads and the farads to each other net."""
    totals = {net: {} for net in nets}
    for a, b, farads in capacitors(path):
        for net, other in ((a, b), (b, a)):
            if net in totals:
                totals[net][other] = totals[net].get(other, 0.0) + farads
    for net, partners in totals.items():
        if not partners:
            raise WiringError(f"{path}: net {net} has no extracted capacitance")
    return totals


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/channel.spice"
    print(f"wiring: reading {path}")
    totals = net_totals(path, list(ESTIMATES_FF) + OTHER_NETS)
    print(f"{'net':8} {'drawn fF':>9} {'estimate fF':>12}  largest parts (fF)")
    for net in list(ESTIMATES_FF) + OTHER_NETS:
        partners = totals[net]
        total = sum(partners.values()) * 1e15
        largest = sorted(partners.items(), key=lambda item: -item[1])[:4]
        parts = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in largest)
        estimate = f"{ESTIMATES_FF[net]:12.1f}" if net in ESTIMATES_FF else f"{'-':>12}"
        print(f"{net:8} {total:9.2f} {estimate}  {parts}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
