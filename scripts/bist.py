"""March C- controller benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/march_c.sv"
FAULT_BENCH = "tb/march_c_tb.sv"
RESET_BENCH = "tb/march_c_reset_tb.sv"
MODEL = "model/nerve_store.sv"
MODEL_WORDS = "model/nerve_store_words.sv"
PARAMS = "model/params/ss.params"
VDD = 1.08

# each design is simulated as RTL and as the netlist from synthesis
DESIGNS = ("rtl", "netlist")

CASE_LINE = re.compile(r"case (\w+): .*: (passed|failed|detected|missed)")
COUNT_LINE = re.compile(r"(cases|misses|unknown_outputs) = (\d+)")
GOOD = ("passed", "detected")


class BenchError(Exception):
    pass


def log_name(bench, design):
    return f"{bench}_{design}.log"


def parse_faults(text, source="fault bench"):
    """Return [(case, verdict)] from the fault bench's output, checked against its own counts"""
    verdicts = []
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("ERROR:", "FATAL:")):
            raise BenchError(f"{source}: {line}")
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"{source}: unreadable case line: {line}")
            verdicts.append((match[1], match[2]))
            continue
        match = COUNT_LINE.fullmatch(line)
        if match:
            if match[1] in counts:
                raise BenchError(f"{source}: {match[1]} printed twice")
            counts[match[1]] = int(match[2])
    for name in ("cases", "misses"):
        if name not in counts:
            raise BenchError(f"{source}: no '{name} = N' line, the bench did not finish")
    if not verdicts:
        raise BenchError(f"{source}: no case ran")
    if len(verdicts) != counts["cases"]:
        raise BenchError(f"{source}: {len(verdicts)} case lines against cases = {counts['cases']}")
    names = [name for name, _ in verdicts]
    if len(set(names)) != len(names):
        raise BenchError(f"{source}: a case is listed twice")
    if count_failures(verdicts) != counts["misses"]:
        raise BenchError(f"{source}: {count_failures(verdicts)} failing case lines against "
                         f"misses = {counts['misses']}")
    return verdicts


def routed_failures(text, source="routed netlist"):
    """Failures of the routed netlist's fault-free pass, the one case that it runs"""
    verdicts = parse_faults(text, source)
    if [name for name, _ in verdicts] != ["fault_free"]:
        raise BenchError(f"{source}: ran {', '.join(name for name, _ in verdicts)}, not fault_free alone")
    return count_failures(verdicts)


def count_failures(verdicts):
    return sum(verdict not in GOOD for _, verdict in verdicts)


def parse_reset(text, source="reset bench"):
    """Return the count of controller output bits that were ever unknown"""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("ERROR:", "FATAL:")):
            raise BenchError(f"{source}: {line}")
        if line.startswith("unknown_outputs"):
            match = COUNT_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"{source}: unreadable line: {line}")
            found.append(int(match[2]))
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} 'unknown_outputs = N' lines, expected 1")
    return found[0]


def read_log(folder, bench, design):
    path = Path(folder) / log_name(bench, design)
    if not path.is_file():
        raise BenchError(f"{path}: no log")
    return path.read_text()


def figures(folder):
    """(failures, unknown_outputs, lines to print) from the four logs in FOLDER"""
    failures = 0
    unknown = 0
    lines = []
    for design in DESIGNS:
        verdicts = parse_faults(read_log(folder, "faults", design), f"fault bench, {design}")
        misses = [name for name, verdict in verdicts if verdict not in GOOD]
        lines.append(f"{design}: {len(verdicts)} cases, failing: {', '.join(misses) or 'none'}")
        failures += len(misses)
        count = parse_reset(read_log(folder, "reset", design), f"reset bench, {design}")
        lines.append(f"{design}: {count} output bits unknown under reset or in the run")
        unknown += count
    return failures, unknown, lines


def run(command, log=None):
    """Run a tool from the project's root, keeping its output in LOG"""
    print("running " + " ".join(str(part) for part in command), file=sys.stderr)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result


def simulate(folder, model, params, vdd):
    """Synthesise the controller, then run both benches on the RTL and on the netlist"""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (RTL, FAULT_BENCH, RESET_BENCH, model, MODEL_WORDS, params):
        if not (ROOT / path).is_file():
            raise BenchError(f"{path}: missing")

    netlist = folder / "march_c_netlist.v"
    run(["yosys", "-q", "-l", str(folder / "synth.log"), "-p",
         f"read_slang {RTL}; synth -top march_c; check -assert; write_verilog -noattr {netlist}"])
    sources = {"rtl": str(ROOT / RTL), "netlist": str(netlist)}

    for design in DESIGNS:
        for bench, top in (("faults", FAULT_BENCH), ("reset", RESET_BENCH)):
            image = folder / f"{bench}_{design}.vvp"
            # the bench comes first, so that its timescale covers the design
            run(["iverilog", "-g2012", "-o", str(image), top, sources[design], model, MODEL_WORDS],
                folder / f"{bench}_{design}.compile.log")
            run(["vvp", "-n", str(image), f"+params={params}", f"+vdd={vdd}"],
                folder / log_name(bench, design))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--params", default=PARAMS)
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--logs", help="judge the logs in this folder, simulating nothing")
    parser.add_argument("--routed", metavar="LOG",
                        help="judge the routed netlist's fault-free pass and print its failures")
    arguments = parser.parse_args()

    if arguments.routed:
        try:
            path = Path(arguments.routed)
            if not path.is_file():
                raise BenchError(f"{path}: no log")
            failures = routed_failures(path.read_text())
        except BenchError as error:
            sys.exit(f"bist.py: {error}")
        print(f"routed_failures = {failures}")
        return

    try:
        if arguments.logs:
            folder = arguments.logs
        else:
            folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "bist")
            simulate(folder, arguments.model, arguments.params, arguments.vdd)
        failures, unknown, lines = figures(folder)
    except BenchError as error:
        sys.exit(f"bist.py: {error}")
    for line in lines:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
