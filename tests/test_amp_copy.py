"""The load columns' flat amplifier against pfos_sense_amp"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"


def devices(text, name):
    """MOS lines of subcircuit NAME, keyed by instance, less the column's bitline loads"""
    lines, inside = {}, False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            return lines
        elif inside and line.startswith("XM") and not line.split()[0].endswith("_LOAD"):
            fields = line.split()
            lines[fields[0]] = " ".join(fields[1:])
    raise ValueError(f"no complete subcircuit {name}")


def differences(amplifier, load):
    """Instances whose nets or sizes differ, or that one side lacks"""
    names = sorted(set(amplifier) | set(load))
    return [name for name in names if amplifier.get(name) != load.get(name)]


AMPLIFIER = """.subckt pfos_sense_amp RBL VREF SA_EN SA_OUT VDD VSS
XMN_RBL OUTA RBL TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=2 m=1
XMP_LOADA OUTA OUTA VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 m=1
.ends
"""


def load_text(*lines):
    return "\n".join([".subckt column_load RBL VREF SA_EN SA_OUT VDD VSS",
                      "XMN_RBL_LOAD RBL VSS VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=15 m=1",
                      *lines, ".ends", ""])


def test_equal_copy_has_no_difference():
    load = load_text("XMN_RBL OUTA RBL TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=2 m=1",
                     "XMP_LOADA OUTA OUTA VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 m=1")
    assert differences(devices(AMPLIFIER, "pfos_sense_amp"), devices(load, "column_load")) == []


@pytest.mark.parametrize("line", ["XMP_LOADA OUTA OUTA VDD VDD sg13_lv_pmos w=0.7u l=0.2u ng=1 m=1",
                                  "XMP_LOADA OUTB OUTB VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 m=1"])
def test_changed_size_or_net_is_found(line):
    load = load_text("XMN_RBL OUTA RBL TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=2 m=1", line)
    assert differences(devices(AMPLIFIER, "pfos_sense_amp"), devices(load, "column_load")) == ["XMP_LOADA"]


def test_missing_device_is_found():
    load = load_text("XMN_RBL OUTA RBL TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=2 m=1")
    assert differences(devices(AMPLIFIER, "pfos_sense_amp"), devices(load, "column_load")) == ["XMP_LOADA"]


def test_unfinished_subcircuit_fails():
    with pytest.raises(ValueError):
        devices(AMPLIFIER.replace(".ends", ""), "pfos_sense_amp")


def test_load_columns_carry_the_amplifier():
    print(f"comparing the netlists in {NETLIST}")
    amplifier = devices((NETLIST / "pfos_sense_amp.spice").read_text(), "pfos_sense_amp")
    load = devices((NETLIST / "column_load.spice").read_text(), "column_load")
    assert len(amplifier) >= 20
    assert differences(amplifier, load) == []
