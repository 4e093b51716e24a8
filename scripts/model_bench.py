"""Model bench: block figures, the real-number model and the read deck"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Setup and hold are the worst of make setup-hold on the extracted column
# (A setup and D hold, both at ss), taken at every corner, because the model
# bench does not run those decks.
SETUP_NS = 0.2
HOLD_NS = 0.1

# Reads are unknown when VDD is off the corner's supply by more than this, or
# VREF is more than VREF_WINDOW_V from VDD - 0.2 V. The window is the range
# that the datasheet asks for; the reads themselves stand more (make vref).
VDD_TOLERANCE_V = 0.02
VREF_OFFSET_V = 0.2
VREF_WINDOW_V = 0.05

# Each read of the model must stay this close to the same read of the slice.
WORDS = 16
BITS = 16

# supplies of the corners, to check that an installed file is the corner named
CORNER_VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}

DECKS = {
    "control": "bench/model_control.sp",
    "column": "bench/model_column.sp",
    "bitcell": "bench/bitcell_char.sp",
    "read": "bench/read.sp",
}

# Figures that each deck must print. Two values are the read of 0 and the read of 1.
FIGURES = {
    "control": {"clk_to_wwl_ns": 1, "clk_to_rd_ph_ns": 2, "rd_ph_to_sa_en_ns": 2,
                "sa_en_to_q_en_ns": 2, "q_en_width_ns": 2, "clk_to_pre_n_ns": 2,
                "clk_to_rwl_ns": 2, "q_en_to_q_ns": 2, "control_standby_na": 1,
                "decoder_standby_na": 1, "periphery_standby_na": 1,
                "q_en_end_before_clk_fall_ns": 2, "q_en_to_latch_ns": 2,
                "clk_fall_to_pre_n_ns": 1, "q_en_close_ns": 1, "clk_fall_to_clkb_ns": 1,
                "clkb_to_latched_ns": 1, "clk_rise_to_clkb_ns": 1},
    "column": {"rwl_to_rbl_ns": 1, "sa_en_to_sa_out_ns": 2, "sa_margin_mv": 1,
               "column_standby_na": 1, "precharge_ns": 1},
    "bitcell": {"write_ns": 1},
    "read": {"access_fall_ns": 1, "access_rise_ns": 1, "sa_en_margin_ns": 1},
    "model": {"model_access_fall_ns": 1, "model_access_rise_ns": 1, "unknown_bits": 1,
              "read_errors": 1},
}

PARAMETERS = ["vdd_v", "vdd_tolerance_v", "vref_low_v", "vref_high_v", "setup_ns", "hold_ns",
              "t_rd_ns", "t_sense_ns", "t_decide_ns", "t_pulse_ns", "t_amp0_ns", "t_amp1_ns",
              "t_q_fall_ns", "t_q_rise_ns", "t_rwl_ns", "t_rbl_ns", "t_wr_ph_ns", "t_write_ns",
              "leak_per_bit_na", "t_clk_low_ns", "t_capture_ns", "t_close_ns"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(.*?)\s*$")


class BenchError(Exception):
    pass


def parse_figures(text, wanted, source):
    """The values of each wanted name from 'name = value ...' lines, the last line of a name"""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = match.group(2).split()
    figures = {}
    for name, count in wanted.items():
        if name not in found:
            raise BenchError(f"{source}: no figure {name}")
        try:
            values = [float(word) for word in found[name]]
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number: {' '.join(found[name])}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{source}: {name} needs {count} finite values, got {found[name]}")
        figures[name] = values
    return figures


def check_log(text, source):
    """ngspice goes on after an error in its control block, so any error voids the run"""
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise BenchError(f"{source}: {errors[0].strip()}")


def block_parameters(control, column, bitcell, vdd):
    """Model parameters from the block decks' figures

    Where the control deck times two reads, the later edge and the shorter
    pulse are taken.
    """
    leak_per_bit = (column["column_standby_na"][0] / WORDS
                    + (control["control_standby_na"][0] + control["decoder_standby_na"][0]
                       + control["periphery_standby_na"][0]) / (WORDS * BITS))
    return {
        "vdd_v": vdd,
        "vdd_tolerance_v": VDD_TOLERANCE_V,
        "vref_low_v": vdd - VREF_OFFSET_V - VREF_WINDOW_V,
        "vref_high_v": vdd - VREF_OFFSET_V + VREF_WINDOW_V,
        "setup_ns": SETUP_NS,
        "hold_ns": HOLD_NS,
        "t_rd_ns": max(control["clk_to_rd_ph_ns"]),
        "t_sense_ns": max(control["rd_ph_to_sa_en_ns"]),
        "t_decide_ns": max(control["sa_en_to_q_en_ns"]),
        "t_pulse_ns": min(control["q_en_width_ns"]),
        "t_amp0_ns": column["sa_en_to_sa_out_ns"][0],
        "t_amp1_ns": column["sa_en_to_sa_out_ns"][1],
        "t_q_fall_ns": control["q_en_to_q_ns"][0],
        "t_q_rise_ns": control["q_en_to_q_ns"][1],
        "t_rwl_ns": max(control["clk_to_rwl_ns"]),
        "t_rbl_ns": column["rwl_to_rbl_ns"][0],
        "t_wr_ph_ns": control["clk_to_wwl_ns"][0],
        "t_write_ns": bitcell["write_ns"][0],
        "leak_per_bit_na": leak_per_bit,
        "t_clk_low_ns": clk_low_ns(control, column),
        "t_capture_ns": max(control["q_en_to_latch_ns"]),
        "t_close_ns": control["q_en_close_ns"][0],
    }


def clk_low_ns(control, column):
    """Shortest CLK low: the later of the precharge of RBL and the input latches' pass

    Precharge runs from PRE_N falling after CLK falls to PRE_N rising after
    the next edge, and must bring RBL back within 0.1 V of VDD. The input
    latches open on CLKB after CLK falls and close on it after the next edge,
    and a new input must have passed them by then.
    """
    precharge = (control["clk_fall_to_pre_n_ns"][0] + column["precharge_ns"][0]
                 - min(control["clk_to_pre_n_ns"]))
    latches = (control["clk_fall_to_clkb_ns"][0] + control["clkb_to_latched_ns"][0]
               - control["clk_rise_to_clkb_ns"][0])
    return max(precharge, latches)


def column_timing(control):
    """SA_EN after RWL15 and PRE_N before it, for the column deck, from the read of 0"""
    sa_en = control["clk_to_rd_ph_ns"][0] + control["rd_ph_to_sa_en_ns"][0]
    rwl = control["clk_to_rwl_ns"][0]
    return {"sa_after_rwl_ns": sa_en - rwl, "pre_before_rwl_ns": rwl - control["clk_to_pre_n_ns"][0]}


def parameter_text(parameters, header=()):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{name} = {parameters[name]:.6g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters, header=()):
    Path(path).write_text(parameter_text(parameters, header))


def header_lines(path):
    return [line[1:].strip() for line in Path(path).read_text().splitlines() if line.startswith("#")]


def read_parameters(path):
    """The parameter file as the model reads it: every name once, nothing else"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if len(words) != 3 or words[1] != "=" or words[0] not in PARAMETERS:
            raise BenchError(f"{path}:{number}: not a parameter line: {line}")
        if words[0] in parameters:
            raise BenchError(f"{path}:{number}: {words[0]} given twice")
        try:
            value = float(words[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: {words[2]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {words[0]} is not finite")
        parameters[words[0]] = value
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return parameters


def model_access(parameters, amp_ns, q_ns):
    """CLK to Q by the model's equation, for one data value"""
    return (parameters["t_rd_ns"] + parameters["t_sense_ns"]
            + max(amp_ns, parameters["t_decide_ns"]) + q_ns)


def error_pct(model_ns, circuit_ns):
    if not circuit_ns > 0:
        raise BenchError(f"circuit access {circuit_ns} ns is not positive")
    return abs(model_ns - circuit_ns) / circuit_ns * 100


def read_errors(model, circuit):
    """Error of the read of 0 (fall against fall) and of the read of 1 (rise against rise)"""
    return (error_pct(model["model_access_fall_ns"][0], circuit["access_fall_ns"][0]),
            error_pct(model["model_access_rise_ns"][0], circuit["access_rise_ns"][0]))


MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def measured(text, name, source):
    """The value of an ngspice meas line ('name = value targ= ...'), the last one"""
    value = None
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1) == name:
            value = match.group(2)
    if value is None:
        raise BenchError(f"{source}: no measure {name}")
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"{source}: {name} is not a number: {value}") from None
    if not math.isfinite(number) or number <= 0:
        raise BenchError(f"{source}: {name} is {value}")
    return number


def circuit_sense_enable_ns(text):
    """CLK to SA_EN in the read deck's read of 0, from its own measures"""
    clock = measured(text, "clk_fall", "read deck")
    sense = measured(text, "sa_en_rise", "read deck")
    if not sense > clock:
        raise BenchError(f"read deck: SA_EN at {sense} s is not after CLK at {clock} s")
    return (sense - clock) * 1e9


def deck_text(template, header, netlist, parameters=None):
    """A deck with signoff's header and cells after its title line"""
    lines = Path(template).read_text().replace("$ROOT", str(ROOT)).splitlines()
    inserted = [f".include {header}", f".include {netlist}"]
    if parameters:
        inserted.append(".param " + " ".join(f"{name}={value:.6g}"
                                             for name, value in parameters.items()))
    return "\n".join(lines[:1] + inserted + lines[1:]) + "\n"


def start_deck(name, folder, header, netlist, parameters=None):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    deck = run / f"{name}.sp"
    deck.write_text(deck_text(ROOT / DECKS[name], header, netlist, parameters))
    log = open(run / f"{name}.log", "w")
    print(f"model bench: starting the {name} deck", file=sys.stderr)
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT)
    return name, process, log, run, time.monotonic()


def finish_deck(started):
    name, process, log, run, begun = started
    code = process.wait()
    log.close()
    text = (run / f"{name}.log").read_text(errors="replace")
    print(f"model bench: {name} deck ended with {code} after {time.monotonic() - begun:.0f} s",
          file=sys.stderr)
    if code != 0:
        raise BenchError(f"{name} deck exited with {code}; see {run / (name + '.log')}")
    check_log(text, f"{name} deck")
    figures = parse_figures(text, FIGURES[name], f"{name} deck")
    if name == "read":
        figures["sa_en_ns"] = [circuit_sense_enable_ns(text)]
    return figures


def run_model(folder, parameter_file, vdd):
    binary = folder / "model.vvp"
    sources = [ROOT / "model" / "nerve_store.sv", ROOT / "model" / "nerve_store_words.sv",
               ROOT / "model" / "read_bench.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+vdd={vdd}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run exited with {result.returncode}; see {folder / 'model.log'}")
    return model_figures(result.stdout)


def model_figures(text):
    """The model run's access figures; an unknown or wrong Q bit fails

    The counts are read first, because a read that the model makes unknown
    may leave no Q edge to time.
    """
    counts = {name: FIGURES["model"][name] for name in ("unknown_bits", "read_errors")}
    figures = parse_figures(text, counts, "model run")
    if figures["unknown_bits"][0] != 0:
        raise BenchError(f"the model gave {figures['unknown_bits'][0]:.0f} unknown Q bits")
    if figures["read_errors"][0] != 0:
        raise BenchError(f"the model read {figures['read_errors'][0]:.0f} bits wrong")
    return parse_figures(text, FIGURES["model"], "model run")


def check_equation(parameters, figures, tolerance_ns=0.005):
    """The model's Q edges must fall where its equation puts them"""
    expected = {
        "model_access_fall_ns": model_access(parameters, parameters["t_amp0_ns"],
                                             parameters["t_q_fall_ns"]),
        "model_access_rise_ns": model_access(parameters, parameters["t_amp1_ns"],
                                             parameters["t_q_rise_ns"]),
    }
    for name, value in expected.items():
        if abs(figures[name][0] - value) > tolerance_ns:
            raise BenchError(f"{name} is {figures[name][0]} ns in Icarus and {value:.4f} ns "
                             "by the equation")


def develop_margin_ns(parameters):
    """SA_EN after RBL reaches VDD - 0.3 V in the model's read of 0"""
    return (parameters["t_rd_ns"] + parameters["t_sense_ns"]
            - parameters["t_rwl_ns"] - parameters["t_rbl_ns"])


def print_comparison(parameters, model, circuit):
    """The model against the slice, read by read, then SA_EN and the bitline"""
    fall_error, rise_error = read_errors(model, circuit)
    print(f"model_access_fall_ns = {model['model_access_fall_ns'][0]:.6g}")
    print(f"circuit_access_fall_ns = {circuit['access_fall_ns'][0]:.6g}")
    print(f"read0_error_pct = {fall_error:.6g}")
    print(f"model_access_rise_ns = {model['model_access_rise_ns'][0]:.6g}")
    print(f"circuit_access_rise_ns = {circuit['access_rise_ns'][0]:.6g}")
    print(f"read1_error_pct = {rise_error:.6g}")
    model_sense = parameters["t_rd_ns"] + parameters["t_sense_ns"]
    print(f"model_sa_en_ns = {model_sense:.6g}")
    print(f"circuit_sa_en_ns = {circuit['sa_en_ns'][0]:.6g}")
    print(f"sa_en_error_pct = {error_pct(model_sense, circuit['sa_en_ns'][0]):.6g}")
    print(f"model_develop_margin_ns = {develop_margin_ns(parameters):.6g}")
    print(f"circuit_develop_margin_ns = {circuit['sa_en_margin_ns'][0]:.6g}")
    print(f"read_error_pct = {max(fall_error, rise_error):.6g}")
    sys.stdout.flush()


def print_parameters(parameters, control, column):
    """The block figures as the bench's own, printed before the model runs"""
    for name in PARAMETERS[6:]:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"develop_margin_ns = {develop_margin_ns(parameters):.6g}")
    print(f"column_sa_margin_mv = {column['sa_margin_mv'][0]:.6g}")
    print(f"q_en_end_before_clk_fall_ns = {min(control['q_en_end_before_clk_fall_ns']):.6g}")
    sys.stdout.flush()


def install(run_folder, corner, output):
    """Copy the parameter file of a model bench run, with a header that names the run"""
    found = sorted(Path(run_folder).glob("**/nerve_store.params"))
    if len(found) != 1:
        raise BenchError(f"{run_folder}: {len(found)} parameter files, not one")
    parameters = read_parameters(found[0])
    if abs(parameters["vdd_v"] - CORNER_VDD[corner]) > 1e-6:
        raise BenchError(f"{found[0]}: vdd_v {parameters['vdd_v']} is not the {corner} supply")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=ROOT).stdout.strip() or "unknown"
    header = [f"Generated by scripts/model_bench.py (make params) from the model bench at {corner},",
              f"signoff sim signoff/nerve_store.toml model --corner {corner}, on commit {commit}"]
    write_parameters(output, parameters, header)
    read_parameters(output)
    print(f"wrote {output} from {found[0]}")


def check_file(path):
    """A committed parameter file must be exactly what the bench writes from it"""
    parameters = read_parameters(path)
    header = header_lines(path)
    if not header or not header[0].startswith("Generated by scripts/model_bench.py"):
        raise BenchError(f"{path}: no header naming the run that wrote it")
    if Path(path).read_text() != parameter_text(parameters, header):
        raise BenchError(f"{path}: differs from what scripts/model_bench.py writes")
    print(f"{path}: {len(parameters)} parameters, as the bench writes them")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--install", metavar="RUN_FOLDER",
                        help="copy the parameter file of a model bench run to --output")
    parser.add_argument("--corner", choices=sorted(CORNER_VDD), default="ss")
    parser.add_argument("--output", type=Path, default=ROOT / "model" / "params" / "ss.params")
    parser.add_argument("--check", type=Path, metavar="FILE",
                        help="check a committed parameter file and exit")
    options = parser.parse_args()
    if options.install or options.check:
        try:
            if options.install:
                install(options.install, options.corner, options.output)
            else:
                check_file(options.check)
        except BenchError as error:
            sys.exit(f"model bench: {error}")
        return
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model bench: needs signoff's environment ({error})")
    begun = time.monotonic()
    running = []
    try:
        # the read deck runs beside the block decks, which run in turn
        read = start_deck("read", folder, header, netlist)
        running.append(read)
        control = finish_deck(start_deck("control", folder, header, netlist))
        column = finish_deck(start_deck("column", folder, header, netlist, column_timing(control)))
        bitcell = finish_deck(start_deck("bitcell", folder, header, netlist))
        parameters = block_parameters(control, column, bitcell, vdd)
        parameter_file = folder / "nerve_store.params"
        write_parameters(parameter_file, parameters)
        read_parameters(parameter_file)
        print_parameters(parameters, control, column)
        model = run_model(folder, parameter_file, vdd)
        check_equation(parameters, model)
        circuit = finish_deck(read)
        running.clear()
    except BenchError as error:
        sys.exit(f"model bench: {error}")
    finally:
        # end the read deck if a block deck failed first
        for _, process, log, _, _ in running:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    try:
        print_comparison(parameters, model, circuit)
    except BenchError as error:
        sys.exit(f"model bench: {error}")
    print(f"model bench: {time.monotonic() - begun:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
