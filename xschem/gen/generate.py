"""Write the xschem schematic and symbol of the blocks still described in Python"""

import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ORDER = ["write_driver", "row_decoder", "control", "dout_latch"]


def build_all():
    """Build every block whose children are built; return the blocks and the ones left out"""
    sys.path.insert(0, str(HERE))
    blocks, missing = {}, {}
    for name in ORDER:
        if not (HERE / f"{name}.py").exists():
            missing[name] = "no description"
            continue
        try:
            blocks[name] = importlib.import_module(name).build(blocks)
        except KeyError as child:
            missing[name] = f"needs {child}"
    return blocks, missing


def main(names):
    blocks, missing = build_all()
    wanted = names or ORDER
    for name in wanted:
        if name in missing:
            raise SystemExit(f"{name} not written: {missing[name]}")
        blocks[name].write(HERE.parent)
        print(f"wrote {name}.sch and {name}.sym")


if __name__ == "__main__":
    main(sys.argv[1:])
