"""The real-number model alone, in Icarus"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "nerve_store.sv", ROOT / "model" / "nerve_store_words.sv",
           ROOT / "tests" / "model_tb.sv"]
WORD = 0xA5C3
HIGH_NS = 2.5

# t_amp0 is longer than t_decide and t_amp1 shorter, so each data value takes
# the other side of max(t_amp, t_decide)
BASE = {
    "vdd_v": 1.2, "vdd_tolerance_v": 0.02, "vref_low_v": 0.95, "vref_high_v": 1.05,
    "setup_ns": 0.6, "hold_ns": 0.1,
    "t_rd_ns": 0.1, "t_sense_ns": 0.3, "t_decide_ns": 0.5, "t_pulse_ns": 0.4,
    "t_amp0_ns": 0.7, "t_amp1_ns": 0.2, "t_q_fall_ns": 0.1, "t_q_rise_ns": 0.15,
    "t_rwl_ns": 0.2, "t_rbl_ns": 0.15, "t_wr_ph_ns": 0.2, "t_write_ns": 0.3,
    "leak_per_bit_na": 4.0, "t_clk_low_ns": 0.8, "t_capture_ns": 0.05,
    "t_close_ns": 0.03,
}
PRELOAD = {word_index: f"{word_index:08b}" * 2 for word_index in range(16)}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def write_file(folder, parameters, name="params.txt"):
    path = folder / name
    path.write_text("".join(f"{key} = {value}\n" for key, value in parameters.items()))
    return path


def simulate(binary, folder, changes=None, plusargs=(), parameters=None):
    """Run the testbench; returns (exit code, output, read, word, held, changes)"""
    values = dict(BASE, **(changes or {})) if parameters is None else parameters
    path = write_file(folder, values)
    print(f"running the model with {changes or 'the base parameters'} {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={path}", *plusargs],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    lines = {}
    edges = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "change":
            edges[int(words[1])] = (float(words[2]), words[3])
        elif len(words) == 2:
            lines[words[0]] = words[1]
    return result.returncode, output, lines, edges


def bits(text):
    """Bit b of the printed vector, most significant first"""
    return {15 - index: level for index, level in enumerate(text)}


def equation_ns(value, parameters=BASE):
    amp = parameters["t_amp1_ns"] if value else parameters["t_amp0_ns"]
    q = parameters["t_q_rise_ns"] if value else parameters["t_q_fall_ns"]
    return parameters["t_rd_ns"] + parameters["t_sense_ns"] + max(amp, parameters["t_decide_ns"]) + q


def test_write_then_read_at_the_equations_time(binary, tmp_path):
    code, _, lines, edges = simulate(binary, tmp_path)
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"
    assert lines["word"] == f"{WORD:016b}"
    assert lines["held"] == f"{WORD:016b}"
    assert len(edges) == 16
    for bit_index in range(16):
        value = (WORD >> bit_index) & 1
        at, level = edges[bit_index]
        assert level == str(value)
        assert at == pytest.approx(equation_ns(value), abs=1e-3)
    assert equation_ns(0) == pytest.approx(1.2) and equation_ns(1) == pytest.approx(1.05)
    assert lines["neighbour"] == PRELOAD[4] and lines["other"] == PRELOAD[3]
    assert float(lines["leakage"]) == pytest.approx(256 * 4.0e-9)


def test_development_after_sa_en_is_unknown(binary, tmp_path):
    # RWL at 0.2 ns and 0.25 ns of discharge end after SA_EN at 0.4 ns
    code, _, lines, _ = simulate(binary, tmp_path, {"t_rbl_ns": 0.25})
    assert code == 0
    read = bits(lines["read"])
    for bit_index in range(16):
        expected = "1" if (WORD >> bit_index) & 1 else "x"
        assert read[bit_index] == expected


def test_development_just_before_sa_en_reads(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, {"t_rbl_ns": 0.19})
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"


def test_decision_after_the_pulse_is_unknown(binary, tmp_path):
    # Q_EN is open from 0.9 to 1.3 ns; a read of 0 decides at 0.4 + 1.0 ns
    code, _, lines, _ = simulate(binary, tmp_path, {"t_amp0_ns": 1.0})
    assert code == 0
    read = bits(lines["read"])
    for bit_index in range(16):
        expected = "1" if (WORD >> bit_index) & 1 else "x"
        assert read[bit_index] == expected


def test_clk_falling_before_q_en_opens_is_unknown(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, {"t_decide_ns": HIGH_NS})
    assert code == 0
    assert set(lines["read"]) == {"x"}


def test_clk_falling_inside_the_pulse_ends_it(binary, tmp_path):
    # Q_EN opens at 2.0 ns, its pulse would end at 3.0 ns, CLK falls at 2.5 ns
    changes = {"t_decide_ns": 1.6, "t_pulse_ns": 1.0, "t_amp0_ns": 2.2, "t_amp1_ns": 0.2}
    code, _, lines, _ = simulate(binary, tmp_path, changes)
    assert code == 0
    read = bits(lines["read"])
    for bit_index in range(16):
        expected = "1" if (WORD >> bit_index) & 1 else "x"
        assert read[bit_index] == expected


def test_short_write_wordline_is_unknown_and_warned(binary, tmp_path):
    # WWL from 0.2 ns to CLK falling at 2.5 ns is shorter than 2.4 ns of write
    code, output, lines, _ = simulate(binary, tmp_path, {"t_write_ns": 2.4})
    assert code == 0
    assert set(lines["word"]) == {"x"}
    assert set(lines["read"]) == {"x"}
    assert "shorter than the write time" in output


def test_write_that_fits_the_wordline_is_not_warned(binary, tmp_path):
    code, output, lines, _ = simulate(binary, tmp_path, {"t_write_ns": 2.2})
    assert code == 0
    assert lines["word"] == f"{WORD:016b}"
    assert "shorter than the write time" not in output


def test_input_inside_setup_spoils_the_access(binary, tmp_path):
    # WE falls 0.3 ns before the read's edge
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+input_delay=4.7"])
    assert code == 0
    assert set(lines["read"]) == {"x"}


def test_input_inside_hold_spoils_only_the_word_written(binary, tmp_path):
    # WE and D change 0.05 ns after the write's edge: the write may or may not
    # happen, so the bits where D differs from the stored word become unknown
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+input_delay=0.05"])
    assert code == 0
    # D moves from WORD to 0, so its ones are unknown and its zeros stay
    data = f"{WORD:016b}".replace("1", "x")
    expected = "".join(old if old == new else "x" for old, new in zip(PRELOAD[5], data))
    assert lines["word"] == expected and "0" in expected and "x" in expected
    assert lines["neighbour"] == PRELOAD[4] and lines["other"] == PRELOAD[3]


def test_input_just_after_hold_writes(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+input_delay=0.15"])
    assert code == 0
    assert lines["word"] == f"{WORD:016b}"


def test_address_inside_hold_reaches_only_the_matching_words(binary, tmp_path):
    # A moves from 5 to 4 0.05 ns after the write's edge, so bit 0 is unknown
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+a_after_write=0.05"])
    assert code == 0
    for name, word_index in (("word", 5), ("neighbour", 4)):
        expected = "".join(old if old == new else "x"
                           for old, new in zip(PRELOAD[word_index], f"{WORD:016b}"))
        assert lines[name] == expected
    assert lines["other"] == PRELOAD[3]


def test_address_just_after_hold_writes_its_word(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+a_after_write=0.15"])
    assert code == 0
    assert lines["word"] == f"{WORD:016b}"
    assert lines["neighbour"] == PRELOAD[4]


@pytest.mark.parametrize("delay", ["0.05", "0.15"])
def test_data_moving_after_a_read_leaves_the_read(binary, tmp_path, delay):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=[f"+d_after_read={delay}"])
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"
    assert lines["word"] == f"{WORD:016b}" and lines["other"] == PRELOAD[3]


def test_select_inside_hold_after_a_deselected_edge_is_unknown(binary, tmp_path):
    # CS rises 0.05 ns after the edge at 20 ns with WE low: a read may start
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+cs_again=0.05"])
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"
    assert set(lines["held"]) == {"x"}


def test_select_just_after_hold_is_ignored(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+cs_again=0.15"])
    assert code == 0
    assert lines["held"] == f"{WORD:016b}"


def test_clk_low_shorter_than_its_minimum_is_unknown(binary, tmp_path):
    # CLK low for 0.75 ns before every edge, against 0.8 ns
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+high=4.25"])
    assert code == 0
    assert set(lines["read"]) == {"x"}


def test_clk_low_just_above_its_minimum_reads(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+high=4.15"])
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"
    assert lines["word"] == f"{WORD:016b}"


def test_clk_falling_inside_the_capture_time_is_unknown(binary, tmp_path):
    # zeros decide at 1.1 ns and need 0.05 ns more, and Q_EN closes 0.03 ns
    # after CLK falls; ones are taken at 0.95 ns
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+high=1.11"])
    assert code == 0
    read = bits(lines["read"])
    for bit_index in range(16):
        expected = "1" if (WORD >> bit_index) & 1 else "x"
        assert read[bit_index] == expected


def test_clk_falling_after_the_capture_time_reads(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+high=1.13"])
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"


def test_pulse_ending_inside_the_capture_time_is_unknown(binary, tmp_path):
    # Q_EN is open from 0.9 to 1.3 ns; zeros are taken at 1.25 + 0.05 ns
    code, _, lines, _ = simulate(binary, tmp_path, {"t_amp0_ns": 0.86})
    assert code == 0
    assert set(bits(lines["read"])[bit_index] for bit_index in range(16)
               if not (WORD >> bit_index) & 1) == {"x"}
    code, _, lines, _ = simulate(binary, tmp_path, {"t_amp0_ns": 0.84})
    assert lines["read"] == f"{WORD:016b}"


@pytest.mark.parametrize("plusarg", ["+vdd=1.1", "+vdd=1.3", "+vref=0.9", "+vref=1.1"])
def test_supply_or_reference_out_of_range_is_unknown(binary, tmp_path, plusarg):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=[plusarg])
    assert code == 0
    assert set(lines["read"]) == {"x"}


def test_supply_inside_its_tolerance_reads(binary, tmp_path):
    code, _, lines, _ = simulate(binary, tmp_path, plusargs=["+vdd=1.21", "+vref=1.04"])
    assert code == 0
    assert lines["read"] == f"{WORD:016b}"


def test_no_parameter_file_is_fatal(binary):
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +params" in result.stdout + result.stderr


def test_missing_parameter_is_fatal(binary, tmp_path):
    parameters = dict(BASE)
    del parameters["t_amp1_ns"]
    code, output, _, _ = simulate(binary, tmp_path, parameters=parameters)
    assert code != 0
    assert "no value for t_amp1_ns" in output


def test_repeated_parameter_is_fatal(binary, tmp_path):
    # t_q_fall_ns twice and t_q_rise_ns missing: the count of lines is right
    path = write_file(tmp_path, BASE)
    path.write_text(path.read_text().replace("t_q_rise_ns = 0.15", "t_q_fall_ns = 0.1"))
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_q_fall_ns is given twice" in result.stdout + result.stderr


def test_comment_lines_are_skipped(binary, tmp_path):
    path = write_file(tmp_path, BASE)
    path.write_text("# Generated by a run\n" + path.read_text())
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={path}"],
                            capture_output=True, text=True)
    assert result.returncode == 0


def test_garbled_parameter_is_fatal(binary, tmp_path):
    path = write_file(tmp_path, BASE)
    path.write_text(path.read_text().replace("t_sense_ns = 0.3", "t_sense_ns : 0.3"))
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_unknown_parameter_is_fatal(binary, tmp_path):
    code, _, _, _ = simulate(binary, tmp_path, parameters=dict(BASE, t_extra_ns=1.0))
    assert code != 0
