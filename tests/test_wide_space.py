"""Wide-line spacing check"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import check_wide_space  # noqa: E402

LAYERS = check_wide_space.LAYERS
ACTIV = (1, 0)


def write_gds(folder, shapes, name="case.gds", top="top"):
    """Write (layer name, (left, bottom, right, top) in um) shapes into one top cell"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        number = LAYERS[layer] if isinstance(layer, str) else layer
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def line_pair(layer, width, run, gap, neighbor_width):
    """A line WIDTH wide and a neighbor GAP above it, facing it over RUN"""
    length = run + 4
    neighbor = (2, width + gap, 2 + run, width + gap + neighbor_width)
    return [(layer, (0, 0, length, width)), (layer, neighbor)]


def run_check(arguments, capsys):
    """Return (exit status, printed lines, error message) of one run in this process"""
    message = ""
    try:
        check_wide_space.main([str(argument) for argument in arguments])
        status = 0
    except SystemExit as exit_:
        status = exit_.code if isinstance(exit_.code, int) else 1
        message = exit_.code if isinstance(exit_.code, str) else ""
    output = capsys.readouterr().out
    print(f"exit {status}: {output.strip()} {message}")
    return status, output.splitlines(), message


# Each threshold is tried 5 nm to either side with the other two on the
# failing side. Columns: layer, rule, width, run, gap, neighbor width, fails.
CASES = [
    # Metal1, wider than 0.3 um, run above 1 um, space 0.22 um
    ("Metal1", "M1.e", 0.5, 2.0, 0.215, 0.2, True),
    ("Metal1", "M1.e", 0.5, 2.0, 0.22, 0.2, False),
    ("Metal1", "M1.e", 0.5, 2.0, 0.225, 0.2, False),
    ("Metal1", "M1.e", 0.295, 2.0, 0.2, 0.2, False),
    ("Metal1", "M1.e", 0.305, 2.0, 0.2, 0.2, True),
    ("Metal1", "M1.e", 0.5, 0.995, 0.2, 0.2, False),
    ("Metal1", "M1.e", 0.5, 1.0, 0.2, 0.2, False),
    ("Metal1", "M1.e", 0.5, 1.005, 0.2, 0.2, True),
    # Metal3, wider than 0.39 um, run above 1 um, space 0.24 um
    ("Metal3", "M3.e", 0.5, 2.0, 0.235, 0.2, True),
    ("Metal3", "M3.e", 0.5, 2.0, 0.245, 0.2, False),
    ("Metal3", "M3.e", 0.385, 2.0, 0.22, 0.2, False),
    ("Metal3", "M3.e", 0.395, 2.0, 0.22, 0.2, True),
    ("Metal3", "M3.e", 0.5, 0.995, 0.22, 0.2, False),
    ("Metal3", "M3.e", 0.5, 1.005, 0.22, 0.2, True),
    # exactly at each limit: a line of exactly the width is not wide, a gap of
    # exactly the space passes
    ("Metal1", "M1.e", 0.3, 2.0, 0.2, 0.2, False),
    ("Metal3", "M3.e", 0.39, 2.0, 0.22, 0.2, False),
    # the 0.24 um rule of Metal2, Metal4 and Metal5
    ("Metal2", "M2.e", 0.5, 2.0, 0.235, 0.2, True),
    ("Metal2", "M2.e", 0.5, 2.0, 0.24, 0.2, False),
    ("Metal2", "M2.e", 0.39, 2.0, 0.22, 0.2, False),
    ("Metal2", "M2.e", 0.395, 2.0, 0.22, 0.2, True),
    ("Metal4", "M4.e", 0.5, 2.0, 0.235, 0.2, True),
    ("Metal4", "M4.e", 0.5, 2.0, 0.24, 0.2, False),
    ("Metal5", "M5.e", 0.5, 2.0, 0.235, 0.2, True),
    ("Metal5", "M5.e", 0.5, 2.0, 0.24, 0.2, False),
    ("Metal5", "M5.e", 0.5, 1.0, 0.22, 0.2, False),
    ("Metal5", "M5.e", 0.5, 1.005, 0.22, 0.2, True),
    # the 10 um tier, space 0.6 um, with gaps the lower tier allows
    ("Metal1", "M1.f", 12.0, 12.0, 0.595, 0.2, True),
    ("Metal1", "M1.f", 12.0, 12.0, 0.605, 0.2, False),
    ("Metal1", "M1.f", 9.995, 12.0, 0.5, 0.2, False),
    ("Metal1", "M1.f", 10.005, 12.0, 0.5, 0.2, True),
    ("Metal1", "M1.f", 12.0, 9.995, 0.5, 0.2, False),
    ("Metal1", "M1.f", 12.0, 10.005, 0.5, 0.2, True),
    ("Metal2", "M2.f", 12.0, 12.0, 0.595, 0.2, True),
    ("Metal2", "M2.f", 12.0, 12.0, 0.605, 0.2, False),
    ("Metal2", "M2.f", 9.995, 12.0, 0.5, 0.2, False),
    ("Metal2", "M2.f", 10.005, 12.0, 0.5, 0.2, True),
    ("Metal2", "M2.f", 12.0, 9.995, 0.5, 0.2, False),
    ("Metal2", "M2.f", 12.0, 10.005, 0.5, 0.2, True),
    # TopMetal2, wider than 5 um, run above 50 um, space 5 um
    ("TopMetal2", "TM2.bR", 6.0, 60.0, 4.995, 2.0, True),
    ("TopMetal2", "TM2.bR", 6.0, 60.0, 5.005, 2.0, False),
    ("TopMetal2", "TM2.bR", 4.995, 60.0, 4.0, 2.0, False),
    ("TopMetal2", "TM2.bR", 5.005, 60.0, 4.0, 2.0, True),
    ("TopMetal2", "TM2.bR", 6.0, 49.995, 4.0, 2.0, False),
    ("TopMetal2", "TM2.bR", 6.0, 50.005, 4.0, 2.0, True),
]


@pytest.mark.parametrize("layer, rule, width, run, gap, neighbor_width, fails", CASES)
def test_threshold(tmp_path, capsys, layer, rule, width, run, gap, neighbor_width, fails):
    path = write_gds(tmp_path, line_pair(layer, width, run, gap, neighbor_width))
    status, lines, _ = run_check([path], capsys)
    flagged = [line for line in lines if line.startswith(f"{rule}:")]
    if fails:
        assert status == 1
        assert len(flagged) == 1
        assert f"space {gap:.3f} um" in flagged[0]
        assert f"over a {run:.3f} um run" in flagged[0]
    else:
        assert status == 0
        assert not flagged


def test_only_the_wide_tier_of_a_10_um_line_at_half_a_micron(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal1", 12.0, 12.0, 0.5, 0.2))
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    assert any(line.startswith("M1.f:") for line in lines)
    assert not any(line.startswith("M1.e:") for line in lines)


def test_narrow_gap_beside_a_10_um_line_breaks_both_tiers(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal4", 12.0, 12.0, 0.2, 0.2))
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    assert "2 violations (M4.e 1, M4.f 1)" in lines[-1]


def test_position_is_printed(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal1", 0.5, 2.0, 0.2, 0.2))
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    assert lines[0] == ("M1.e: Metal1 space 0.200 um under 0.22 um over a 2.000 um run, "
                        "at (2.000, 0.500) to (4.000, 0.700)")


def test_two_wide_lines_give_one_violation(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal1", 0.5, 2.0, 0.2, 0.5))
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    assert "1 violations (M1.e 1)" in lines[-1]


def test_two_narrow_lines_pass(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal1", 0.2, 5.0, 0.18, 0.2))
    status, _, _ = run_check([path], capsys)
    assert status == 0


def test_corner_to_corner_is_no_run(tmp_path, capsys):
    shapes = [("Metal1", (0, 0, 5, 0.5)), ("Metal1", (5.1, 0.6, 8, 0.8))]
    status, _, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 0


def test_neighbor_on_another_metal_passes(tmp_path, capsys):
    shapes = [("Metal1", (0, 0, 5, 0.5)), ("Metal2", (1, 0.6, 4, 0.8))]
    status, lines, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 0
    assert "no violation on Metal1, Metal2" in lines[-1]


def test_notch_in_one_shape_counts(tmp_path, capsys):
    # A U shape whose wide arm faces its own narrow arm across 0.2 um.
    shapes = [("Metal1", (0, 0, 5, 0.5)), ("Metal1", (4.8, 0.5, 5, 0.9)),
              ("Metal1", (1, 0.7, 5, 0.9))]
    status, lines, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 1
    assert lines[0].startswith("M1.e: Metal1 space 0.200 um")


def notched_neighbour(layer, gap, notches):
    """A wide line and a neighbour whose facing edge NOTCHES cut into short pieces"""
    shapes = [(layer, (0, 0, 6, 0.5))]
    bottom = 0.5 + gap
    shapes.append((layer, (2, bottom + 0.02, 4.9, bottom + 0.2)))
    edges = [2] + [x for notch in notches for x in (notch - 0.025, notch + 0.025)] + [4.9]
    for left, right in zip(edges[::2], edges[1::2]):
        shapes.append((layer, (left, bottom, right, bottom + 0.02)))
    return shapes


def test_run_split_by_notches_is_added_up(tmp_path, capsys):
    # pieces of 0.975, 0.95 and 0.875 um beside one neighbour, 2.8 um in all
    path = write_gds(tmp_path, notched_neighbour("Metal1", 0.2, [3.0, 4.0]))
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    flagged = [line for line in lines if line.startswith("M1.e:")]
    assert any("space 0.200 um" in line and "over a 2.800 um run" in line for line in flagged)


def test_run_split_on_the_wide_line_is_added_up(tmp_path, capsys):
    # the wide line steps back by 0.01 um twice, in pieces of 0.9 um
    shapes = [("Metal3", (0, 0, 2.9, 0.5)), ("Metal3", (2.9, 0, 3.0, 0.49)),
              ("Metal3", (3.0, 0, 3.9, 0.5)), ("Metal3", (3.9, 0, 4.0, 0.49)),
              ("Metal3", (4.0, 0, 6.0, 0.5)), ("Metal3", (2.1, 0.72, 4.8, 0.92))]
    status, lines, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 1
    assert any(line.startswith("M3.e: Metal3 space 0.220 um") and "2.500 um run" in line
               for line in lines)


def test_short_runs_beside_separate_neighbours_pass(tmp_path, capsys):
    # three neighbours of 0.8 um each, 0.2 um apart, are three runs
    shapes = [("Metal1", (0, 0, 6, 0.5))] + [("Metal1", (left, 0.7, left + 0.8, 0.9))
                                              for left in (1.0, 2.0, 3.0)]
    status, _, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 0


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    status, _, message = run_check([tmp_path / "none.gds"], capsys)
    assert status != 0
    assert "no such file" in message


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "cannot read" in message


def test_no_metal_fails(tmp_path, capsys):
    path = write_gds(tmp_path, [(ACTIV, (0, 0, 1, 1))])
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "no shapes on any metal" in message


def test_named_layer_missing_fails(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal1", 0.5, 2.0, 0.3, 0.2))
    status, _, message = run_check([path, "--layers", "Metal1", "Metal2"], capsys)
    assert status != 0
    assert "no shapes on Metal2" in message
    status, _, _ = run_check([path, "--layers", "Metal1"], capsys)
    assert status == 0


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path, line_pair("Metal1", 0.5, 2.0, 0.3, 0.2))
    status, _, message = run_check([path, "--top", "missing"], capsys)
    assert status != 0
    assert "no cell named missing" in message


def test_file_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "no top cell" in message


# the script as a command

@pytest.mark.parametrize("gap, status", [(0.3, 0), (0.2, 1)])
def test_command_exit_status(tmp_path, gap, status):
    path = write_gds(tmp_path, line_pair("Metal1", 0.5, 2.0, gap, 0.2))
    print(f"running scripts/check_wide_space.py on a {gap} um gap")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "check_wide_space.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == status, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1].startswith("wide-line spacing on top:")
