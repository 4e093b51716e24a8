"""Figures, parameters and error of the model bench"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError, FIGURES  # noqa: E402


def figures(deck, case):
    print(f"parsing {case} as the {deck} deck")
    return model_bench.parse_figures((CASES / case).read_text(), FIGURES[deck], case)


def parameters(control_case="model_control.log"):
    return model_bench.block_parameters(figures("control", control_case),
                                        figures("column", "model_column.log"),
                                        figures("bitcell", "model_bitcell.log"), 1.2)


def test_block_parameters_known():
    values = parameters()
    assert values["t_rd_ns"] == pytest.approx(0.09045)
    assert values["t_sense_ns"] == pytest.approx(0.49861)
    assert values["t_decide_ns"] == pytest.approx(0.51925)
    assert values["t_pulse_ns"] == pytest.approx(0.22634)
    assert values["t_amp0_ns"] == pytest.approx(0.337617)
    assert values["t_amp1_ns"] == 0
    assert values["t_q_fall_ns"] == pytest.approx(0.23139)
    assert values["t_q_rise_ns"] == pytest.approx(0.22356)
    assert values["t_rwl_ns"] == pytest.approx(0.26435)
    assert values["t_rbl_ns"] == pytest.approx(0.185597)
    assert values["t_wr_ph_ns"] == pytest.approx(0.615)
    assert values["t_write_ns"] == pytest.approx(0.197725)
    # a column over 16 bits, the control, decoder and periphery over 256
    assert values["leak_per_bit_na"] == pytest.approx(
        12.1275 / 16 + (14.7297 + 3.16298 + 7.44915) / 256)
    assert values["vref_low_v"] == pytest.approx(0.95)
    assert values["vref_high_v"] == pytest.approx(1.05)
    assert values["setup_ns"] == 0.2 and values["hold_ns"] == 0.1
    # the precharge, which is longer here than the input latches' pass
    assert values["t_clk_low_ns"] == pytest.approx(0.6012 + 0.4123 - 0.15531)
    assert values["t_capture_ns"] == pytest.approx(0.0934)
    assert values["t_close_ns"] == pytest.approx(0.0512)


def test_block_parameters_take_the_worst_read_in_both_orders():
    plain, swapped = parameters(), parameters("model_control_swapped.log")
    for name in ["t_rd_ns", "t_sense_ns", "t_decide_ns", "t_pulse_ns", "t_rwl_ns"]:
        assert plain[name] == swapped[name]
    # the Q edges belong to their own read, so they follow the order
    assert swapped["t_q_fall_ns"] == pytest.approx(0.22356)
    assert swapped["t_q_rise_ns"] == pytest.approx(0.23139)
    assert plain["t_capture_ns"] == swapped["t_capture_ns"] == pytest.approx(0.0934)


def test_clk_low_takes_the_later_of_precharge_and_latches():
    control = figures("control", "model_control.log")
    column = figures("column", "model_column.log")
    precharge = 0.6012 + 0.4123 - 0.15531
    latches = 0.5111 + 0.1602 - 0.0573
    assert model_bench.clk_low_ns(control, column) == pytest.approx(max(precharge, latches))
    column["precharge_ns"] = [0.1]
    assert model_bench.clk_low_ns(control, column) == pytest.approx(latches)
    column["precharge_ns"] = [0.9]
    assert model_bench.clk_low_ns(control, column) == pytest.approx(0.6012 + 0.9 - 0.15531)


def test_column_timing_known():
    timing = model_bench.column_timing(figures("control", "model_control.log"))
    assert timing["sa_after_rwl_ns"] == pytest.approx(0.09045 + 0.49861 - 0.26421)
    assert timing["pre_before_rwl_ns"] == pytest.approx(0.26421 - 0.15531)


def test_model_equation_known():
    values = parameters()
    # the read of 0 waits for Q_EN, whose decide chain is the longer
    assert model_bench.model_access(values, values["t_amp0_ns"], values["t_q_fall_ns"]) \
        == pytest.approx(0.09045 + 0.49861 + 0.51925 + 0.23139)
    # a decision later than Q_EN sets the access instead
    assert model_bench.model_access(values, 0.7, 0.2) == pytest.approx(0.09045 + 0.49861 + 0.7 + 0.2)


def test_model_run_matches_its_equation():
    model = model_bench.model_figures((CASES / "model_run.log").read_text())
    assert model["model_access_fall_ns"] == [1.339]
    assert model["model_access_rise_ns"] == [1.332]
    model_bench.check_equation(parameters(), model)


def test_model_run_off_its_equation_fails():
    model = model_bench.model_figures((CASES / "model_run.log").read_text())
    values = dict(parameters(), t_q_fall_ns=0.25)
    with pytest.raises(BenchError, match="by the equation"):
        model_bench.check_equation(values, model)


def test_errors_compare_fall_with_fall_and_rise_with_rise():
    model = model_bench.model_figures((CASES / "model_run.log").read_text())
    circuit = figures("read", "model_read.log")
    fall, rise = model_bench.read_errors(model, circuit)
    assert fall == pytest.approx(abs(1.339 - 1.35551) / 1.35551 * 100)
    assert rise == pytest.approx(abs(1.332 - 1.37068) / 1.37068 * 100)


def test_swapped_reads_do_not_pass():
    # the model's read of 0 as slow as the circuit's read of 1, and the reverse
    circuit = {"access_fall_ns": [1.0], "access_rise_ns": [1.5]}
    model = {"model_access_fall_ns": [1.5], "model_access_rise_ns": [1.0]}
    assert min(model_bench.read_errors(model, circuit)) > 30


def tt_errors(values):
    model = {"model_access_fall_ns": [model_bench.model_access(values, values["t_amp0_ns"],
                                                               values["t_q_fall_ns"])],
             "model_access_rise_ns": [model_bench.model_access(values, values["t_amp1_ns"],
                                                               values["t_q_rise_ns"])]}
    return model_bench.read_errors(model, figures("read", "model_read.log"))


@pytest.mark.parametrize("name, factor", [("t_q_rise_ns", 0.5), ("t_q_rise_ns", 2.0),
                                          ("t_amp0_ns", 2.0)])
def test_scaled_parameter_shows_in_the_error(name, factor):
    # the tt run: parameters of the blocks, the circuit's two reads
    values = parameters()
    values[name] *= factor
    errors = tt_errors(values)
    print(f"{name} times {factor}: read errors {errors[0]:.2f}% and {errors[1]:.2f}%")
    assert max(errors) > max(tt_errors(parameters())) + 4


def test_unscaled_parameters_agree():
    assert max(tt_errors(parameters())) < 3


def test_circuit_sense_enable_from_the_read_deck():
    text = (CASES / "model_read.log").read_text()
    assert model_bench.circuit_sense_enable_ns(text) == pytest.approx((2.575118 - 2.514883) * 10)


def test_circuit_sense_enable_missing_fails():
    text = (CASES / "model_read.log").read_text()
    with pytest.raises(BenchError, match="sa_en_rise"):
        model_bench.circuit_sense_enable_ns(text.replace("sa_en_rise", "sa_en_gone"))


def test_error_is_a_magnitude_over_the_circuit():
    assert model_bench.error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert model_bench.error_pct(0.8, 1.0) == pytest.approx(20.0)
    assert model_bench.error_pct(2.0, 1.0) == pytest.approx(100.0)


def test_error_needs_a_positive_circuit_figure():
    with pytest.raises(BenchError):
        model_bench.error_pct(1.0, 0.0)


def test_worse_read_error_in_both_orders():
    circuit = {"access_fall_ns": [1.0], "access_rise_ns": [1.0]}
    first = model_bench.read_errors({"model_access_fall_ns": [1.1], "model_access_rise_ns": [1.05]},
                                    circuit)
    second = model_bench.read_errors({"model_access_fall_ns": [1.05], "model_access_rise_ns": [1.1]},
                                     circuit)
    assert max(first) == pytest.approx(10.0) and max(second) == pytest.approx(10.0)


@pytest.mark.parametrize("deck, case", [
    ("control", "model_control_missing.log"),
    ("control", "model_control_garbled.log"),
    ("control", "model_control_short.log"),
    ("column", "model_column_missing.log"),
    ("read", "model_read_garbled.log"),
    ("model", "model_run_missing.log"),
    ("control", "model_params_empty"),
])
def test_missing_or_garbled_figures_fail(deck, case):
    with pytest.raises(BenchError):
        figures(deck, case)


def test_an_ngspice_error_fails():
    with pytest.raises(BenchError, match="no such vector"):
        model_bench.check_log((CASES / "model_column_error.log").read_text(), "column deck")
    model_bench.check_log((CASES / "model_column.log").read_text(), "column deck")


def test_unknown_q_fails():
    with pytest.raises(BenchError, match="unknown"):
        model_bench.model_figures((CASES / "model_run_unknown.log").read_text())


def test_parameter_file_round_trip(tmp_path):
    values = parameters()
    path = tmp_path / "nerve_store.params"
    model_bench.write_parameters(path, values)
    back = model_bench.read_parameters(path)
    assert list(back) == model_bench.PARAMETERS
    for name, value in values.items():
        assert back[name] == pytest.approx(value, rel=1e-5)


def test_parameter_file_of_the_tt_run_reads():
    back = model_bench.read_parameters(CASES / "model_params")
    assert back["t_decide_ns"] == pytest.approx(0.51925)


@pytest.mark.parametrize("case", ["model_params_missing", "model_params_garbled",
                                  "model_params_twice", "model_params_empty", "model_params_none"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(BenchError):
        model_bench.read_parameters(CASES / case)


def test_writing_without_a_parameter_fails(tmp_path):
    values = parameters()
    del values["t_amp0_ns"]
    with pytest.raises(BenchError):
        model_bench.write_parameters(tmp_path / "nerve_store.params", values)


def test_deck_gets_header_and_cells_after_its_title(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\n.include $ROOT/build/netlist/slice.spice\n.end\n")
    text = model_bench.deck_text(template, "/h/header.spice", "/n/cells.spice", {"x_ns": 0.25})
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include /h/header.spice", ".include /n/cells.spice",
                         ".param x_ns=0.25"]
    assert lines[4] == f".include {ROOT}/build/netlist/slice.spice"


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def written_file(folder, header=("Generated by scripts/model_bench.py (make params) from a run",)):
    path = Path(folder) / "ss.params"
    model_bench.write_parameters(path, dict(parameters(), vdd_v=1.08), header)
    return path


def test_committed_file_as_written_passes(tmp_path):
    model_bench.check_file(written_file(tmp_path))


def test_hand_edited_file_fails(tmp_path):
    path = written_file(tmp_path)
    path.write_text(path.read_text().replace("t_sense_ns = 0.49861", "t_sense_ns = 0.4986100"))
    with pytest.raises(BenchError, match="differs"):
        model_bench.check_file(path)


def test_file_without_its_header_fails(tmp_path):
    with pytest.raises(BenchError, match="no header"):
        model_bench.check_file(written_file(tmp_path, header=()))


def test_install_copies_the_run_with_a_header(tmp_path):
    run = tmp_path / "run" / "spec" / "model" / "ss"
    run.mkdir(parents=True)
    model_bench.write_parameters(run / "nerve_store.params", dict(parameters(), vdd_v=1.08))
    output = tmp_path / "ss.params"
    model_bench.install(tmp_path / "run", "ss", output)
    model_bench.check_file(output)
    assert "--corner ss" in output.read_text().splitlines()[1]
    assert model_bench.read_parameters(output)["t_decide_ns"] == pytest.approx(0.51925)


def test_install_of_another_corner_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    model_bench.write_parameters(run / "nerve_store.params", parameters())
    with pytest.raises(BenchError, match="not the ss supply"):
        model_bench.install(run, "ss", tmp_path / "ss.params")


def test_install_without_a_run_fails(tmp_path):
    with pytest.raises(BenchError, match="0 parameter files"):
        model_bench.install(tmp_path, "ss", tmp_path / "ss.params")


def test_unknown_q_without_an_edge_fails_on_the_count():
    text = (CASES / "model_run_unknown.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("model_access"))
    with pytest.raises(BenchError, match="unknown Q bits"):
        model_bench.model_figures(text)
