"""Block netlists from xschem"""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"


def top_subcircuit(text, name):
    """Return the block's own .subckt, uncommented, from xschem's netlist"""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\*\*\.subckt {re.escape(name)}( |$)", line)), None)
    if start is None:
        raise ValueError(f"{name}: no top subcircuit in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("**.ends")), None)
    if end is None:
        raise ValueError(f"{name}: the top subcircuit has no end")
    header = [lines[start][2:]]
    first = start + 1
    while lines[first].startswith("*+"):
        header.append(lines[first][1:])
        first += 1
    body = [line for line in lines[first:end] if not line.startswith("*")]
    return "\n".join([f"* {name}, netlisted by xschem from xschem/{name}.sch",
                      *header, *body, ".ends", ""])


def netlist(name, out_dir):
    with tempfile.TemporaryDirectory() as scratch:
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM / "xschemrc"),
                   "--tcl", "set undo_type memory", "-o", scratch, "-N", f"{name}.spice",
                   str(XSCHEM / f"{name}.sch")]
        produced = Path(scratch) / f"{name}.spice"

        # retry, because xschem runs that start together sometimes exit 1
        for attempt in range(3):
            result = subprocess.run(command, capture_output=True, text=True,
                                    env={**os.environ, "PDK": "ihp-sg13g2",
                                         "NERVE_STORE_XSCHEM": str(XSCHEM)})
            if result.returncode == 0 and produced.exists():
                break
            time.sleep(1)
        else:
            sys.stderr.write(result.stdout + result.stderr)
            raise SystemExit(f"xschem failed on {name}")
        text = produced.read_text()
    subcircuit = top_subcircuit(text, name)
    declared = symbol_ports(XSCHEM / f"{name}.sym")
    netlisted = subcircuit_ports(subcircuit)
    if netlisted != declared:
        raise SystemExit(f"{name}: netlist ports {netlisted} differ from symbol {declared}")
    (out_dir / f"{name}.spice").write_text(subcircuit)


def subcircuit_ports(text):
    """Ports of the first .subckt line and its continuations"""
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def symbol_ports(path):
    """Pin names in the order that a parent's instance line lists them"""
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", path.read_text(), flags=re.M)


def main():
    out_dir = ROOT / "build" / "netlist"
    out_dir.mkdir(parents=True, exist_ok=True)
    (Path(os.environ.get("HOME", "/tmp")) / ".xschem").mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or sorted(p.stem for p in XSCHEM.glob("*.sch"))
    for name in names:
        netlist(name, out_dir)
        print(f"netlisted {name}")


if __name__ == "__main__":
    main()
