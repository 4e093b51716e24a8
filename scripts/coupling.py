"""Read bitline coupling between abutted columns"""

import sys
from pathlib import Path

NETLIST = Path("build/coupling/column_pair.spice")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Above this share of the bitline, the slice must carry the coupling as a capacitor
SHARE_LIMIT = 0.02

NEIGHBOURS = [("RBL_L", "WBL_R"), ("RBL_L", "WBLB_R"), ("RBL_R", "WBL_L"), ("RBL_R", "WBLB_L")]


def farads(text):
    """A SPICE capacitance such as 0.0544f, 5.4e-17 or 12fF, in farads"""
    value = text.lower()
    if value.endswith("ff"):
        value = value[:-1]
    scale = 1.0
    if value and value[-1] in SCALE:
        value, scale = value[:-1], SCALE[value[-1]]
    return float(value) * scale


def read_capacitors(path):
    """Return {(net, net): farads} from Magic's flat netlist, net names in lower case and sorted"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no netlist")
    capacitors = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Cc":
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError("expected a name, two nets and a value")
            value = farads(fields[3])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: garbled capacitor '{line}' ({error})") from None
        if value < 0:
            raise ValueError(f"{path}:{number}: negative capacitor '{line}'")
        key = tuple(sorted(net.lower() for net in fields[1:3]))
        capacitors[key] = capacitors.get(key, 0.0) + value
    if not capacitors:
        raise ValueError(f"{path}: no capacitors")
    return capacitors


def nets_of(capacitors):
    return {net for pair in capacitors for net in pair}


def coupling(capacitors, first, second):
    """Capacitance between two nets, zero where Magic wrote none"""
    first, second = first.lower(), second.lower()
    for net in (first, second):
        if net not in nets_of(capacitors):
            raise ValueError(f"no net {net} in the netlist")
    return capacitors.get(tuple(sorted((first, second))), 0.0)


def total(capacitors, net):
    """Every capacitance on one net, to every other net and the substrate"""
    net = net.lower()
    if net not in nets_of(capacitors):
        raise ValueError(f"no net {net} in the netlist")
    return sum(value for pair, value in capacitors.items() if net in pair and pair[0] != pair[1])


def share(capacitors):
    """RBL to RBL coupling over the smaller RBL total, which is the worse of the two"""
    return coupling(capacitors, "RBL_L", "RBL_R") / min(total(capacitors, "RBL_L"), total(capacitors, "RBL_R"))


def main(arguments):
    path = Path(arguments[0]) if arguments else NETLIST
    print(f"reading {path}")

    # Work out every figure before printing any
    try:
        capacitors = read_capacitors(path)
        figures = [("rbl_rbl_ff", coupling(capacitors, "RBL_L", "RBL_R")),
                   ("rbl_l_total_ff", total(capacitors, "RBL_L")),
                   ("rbl_r_total_ff", total(capacitors, "RBL_R"))]
        figures += [(f"{victim}_{aggressor}_ff".lower(), coupling(capacitors, victim, aggressor))
                    for victim, aggressor in NEIGHBOURS]
        ratio = share(capacitors)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(capacitors)} net pairs hold capacitance, among {len(nets_of(capacitors))} nets")

    # Print the figures in fF
    for name, value in figures:
        print(f"{name} = {value * 1e15:.4f}")
    print(f"rbl_share_percent = {ratio * 100:.3f}")
    if ratio > SHARE_LIMIT:
        print(f"RBL to RBL coupling is above {SHARE_LIMIT:.0%} of the bitline: the slice must carry it")
    else:
        print(f"RBL to RBL coupling is within {SHARE_LIMIT:.0%} of the bitline")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
