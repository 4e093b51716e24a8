"""Redrawn schematics against the writer's netlists"""

import collections
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OLD = ROOT / "build" / "old_netlist"
NEW = ROOT / "build" / "netlist"
OUT = ROOT / "build" / "redraw"
SETUP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
BLOCKS = ["write_driver", "dout_latch", "row_decoder", "control"]
FLAT = ["slice", "nerve_store"]


def subcircuits(text):
    """Map each .subckt name to its element lines, continuations joined"""
    cells, name, lines = {}, None, []
    for line in text.splitlines():
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, lines = words[1], []
        elif words[0].lower() == ".ends":
            cells[name] = lines
            name = None
        elif name:
            lines.append(line)
    return cells


def devices(cells, name):
    """Model and parameters of every device under a cell, flattened"""
    found = collections.Counter()
    for line in cells[name]:
        words = line.split()
        params = [w for w in words if "=" in w]
        nodes = [w for w in words[1:] if "=" not in w]
        if nodes and nodes[-1] in cells:
            found.update(devices(cells, nodes[-1]))
        else:
            found[" ".join([nodes[-1]] + sorted(params))] += 1
    return found


def netgen(name, flatten):
    """Run netgen on one cell and return its last verdict"""
    script = OUT / f"{name}.tcl"
    commands = ["set old [readnet spice old.spice]", "set new [readnet spice new.spice]"]
    if flatten:
        commands += [f'flatten "$old {name}"', f'flatten "$new {name}"']
    commands.append(f'lvs "$old {name}" "$new {name}" {SETUP} {name}.out')
    script.write_text("\n".join(commands) + "\n")
    log = OUT / f"{name}.log"
    with log.open("w") as handle:
        subprocess.run(["netgen", "-batch", "source", script.name], cwd=OUT,
                       stdout=handle, stderr=subprocess.STDOUT, check=False)
    report = (OUT / f"{name}.out").read_text() if (OUT / f"{name}.out").exists() else ""
    verdicts = re.findall(r"^Final result: (.*)$", report, flags=re.M)
    counts = re.findall(r"^Number of devices: (\d+)", report, flags=re.M)
    return (verdicts[-1] if verdicts else "no result"), (counts[-1] if counts else "?")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    old_text = "".join(p.read_text() for p in sorted(OLD.glob("*.spice")))
    new_text = "".join(p.read_text() for p in sorted(NEW.glob("*.spice")))
    if not old_text or not new_text:
        raise SystemExit("missing netlists in build/old_netlist or build/netlist")
    (OUT / "old.spice").write_text(old_text)
    (OUT / "new.spice").write_text(new_text)
    old_cells, new_cells = subcircuits(old_text), subcircuits(new_text)

    failed = False
    for name in BLOCKS + FLAT:
        verdict, count = netgen(name, name in FLAT)
        found = devices(new_cells, name)
        same = devices(old_cells, name) == found
        mos = sum(n for line, n in found.items() if line.startswith("sg13_lv_"))
        loads = sum(found.values()) - mos
        print(f"{name}: netgen {verdict} {count} devices, device lines "
              f"{'equal' if same else 'different'} ({mos} MOS, {loads} wire loads)")
        failed |= verdict != "Circuits match uniquely." or not same
    if failed:
        raise SystemExit("redraw comparison failed")


if __name__ == "__main__":
    main()
