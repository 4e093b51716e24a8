"""Schematic writer for xschem

Blocks are described in Python (one module a block in this folder) and
written out as xschem schematics and symbols. Every device sits on a grid
and is tied to its nets by pin labels, with the sizing reason printed beside it.
"""

from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
PITCH_X = 420
PER_ROW = 4
PIN_STEP = 20

MOS_PINS = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}


def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


class Symbol:
    """Box symbol of a block: inputs on the left, everything else on the right"""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        left = [p for p, d in ports if d == "in"]
        right = [p for p, d in ports if d != "in"]
        self.height = PIN_STEP * (max(len(left), len(right)) + 1)
        self.width = 200
        self.pins = {}
        for index, port in enumerate(left):
            self.pins[port] = (-self.width // 2 - 20, -self.height // 2 + PIN_STEP * (index + 1))
        for index, port in enumerate(right):
            self.pins[port] = (self.width // 2 + 20, -self.height // 2 + PIN_STEP * (index + 1))

    def text(self):
        half_w, half_h = self.width // 2, self.height // 2
        lines = [HEADER, "G {}\n",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
                 "V {}\nS {}\nE {}\n",
                 f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}\n",
                 f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}\n",
                 f"L 4 {half_w} {half_h} {-half_w} {half_h} {{}}\n",
                 f"L 4 {-half_w} {half_h} {-half_w} {-half_h} {{}}\n"]
        directions = dict(self.ports)
        for port, _ in self.ports:
            x, y = self.pins[port]
            edge = -half_w if x < 0 else half_w
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                         f"{{name={port} dir={directions[port]}}}\n")
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}\n")
            if x < 0:
                lines.append(f"T {{{port}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}\n")
            else:
                lines.append(f"T {{{port}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}\n")
        lines.append(f"T {{@symname}} {-half_w + 5} {-half_h - 25} 0 0 0.3 0.3 {{}}\n")
        lines.append(f"T {{@name}} {-half_w + 5} {half_h + 5} 0 0 0.2 0.2 {{}}\n")
        return "".join(lines)


class Schematic:
    """One block: ports, devices and instances of other blocks"""

    def __init__(self, name, ports, title=None):
        self.name = name
        self.ports = list(ports)
        self.title = title or name
        self.items = []
        self.symbol = Symbol(name, self.ports)
        self.cursor = [200] * PER_ROW
        self.devices = []

    def _place(self, height=120):
        column = min(range(PER_ROW), key=lambda c: self.cursor[c])
        y = self.cursor[column] + height // 2
        self.cursor[column] += height + 60
        return column * PITCH_X, y

    def nmos(self, name, d, g, s, b="VSS", w=0.15, l=0.13, ng=1, why=""):
        self._mos("nmos", name, d, g, s, b, w, l, ng, why)

    def pmos(self, name, d, g, s, b="VDD", w=0.15, l=0.13, ng=1, why=""):
        self._mos("pmos", name, d, g, s, b, w, l, ng, why)

    def _mos(self, kind, name, d, g, s, b, w, l, ng, why):
        x, y = self._place()
        attrs = (f"name={name}\nl={l:g}u\nw={w:g}u\nng={ng}\nm=1\n"
                 f"model=sg13_lv_{kind}\nspiceprefix=X\n")
        nets = {"D": d, "G": g, "S": s, "B": b}
        self.devices.append({"name": name, "kind": kind, "w": w, "l": l, "ng": ng, **nets})
        self.items.append(("C", f"sg13g2_pr/sg13_lv_{kind}.sym", x, y, attrs,
                           MOS_PINS[kind], nets, why))

    def wire_cap(self, name, a, b, farads, why=""):
        x, y = self._place()
        attrs = f"name={name}\nmodel=cparasitic\nC={farads}\nspiceprefix=X\n"
        self.items.append(("C", "sg13g2_pr/cap_cpara.sym", x, y, attrs, CAP_PINS,
                           {"c0": a, "c1": b}, why))

    def block(self, child, name, nets, why=""):
        """Instance of another block; nets maps each child port to a net"""
        missing = [p for p, _ in child.ports if p not in nets]
        extra = [p for p in nets if p not in dict(child.ports)]
        if missing or extra:
            raise ValueError(f"{self.name}/{name}: ports missing {missing}, unknown {extra}")
        x, y = self._place(child.symbol.height)
        self.items.append(("C", f"{child.name}.sym", x, y, f"name={name}\n",
                           child.symbol.pins, nets, why))

    def text(self):
        lines = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n",
                 f"T {{{quote(self.title)}}} 0 -120 0 0 0.5 0.5 {{}}\n",
                 "T {Generated by xschem/gen/generate.py from xschem/gen/"
                 f"{self.name}.py; edit that file, not this one}} 0 -70 0 0 0.25 0.25 {{}}\n"]
        for index, (port, direction) in enumerate(self.ports):
            symbol = {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")
            lines.append(f"C {{{symbol}}} -300 {index * 20} 0 0 {{name=p{index} lab={port}}}\n")
        for _, symbol, x, y, attrs, pins, nets, why in self.items:
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}\n")
            for pin, net in nets.items():
                px, py = pins[pin]
                flip = 1 if px > 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} "
                             f"{{name=l_{attrs.split()[0][5:]}_{pin} lab={net}}}\n")
            if why:
                lines.append(f"T {{{quote(why)}}} {x + 90} {y + 45} 0 0 0.15 0.15 {{layer=13}}\n")
        return "".join(lines)

    def write(self, folder):
        folder = Path(folder)
        (folder / f"{self.name}.sch").write_text(self.text())
        (folder / f"{self.name}.sym").write_text(self.symbol.text())
