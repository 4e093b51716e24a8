"""Substrate tie distance check"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import check_latchup  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)


def write_gds(folder, shapes, name="case.gds", top="top"):
    """Write (layer, (left, bottom, right, top) in um) shapes into one top cell"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def n_plus(box):
    return [(ACTIV, box)]


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def run_check(arguments, capsys):
    """Return (exit status, printed lines, error message) of one run in this process"""
    message = ""
    try:
        check_latchup.main([str(argument) for argument in arguments])
        status = 0
    except SystemExit as exit_:
        status = exit_.code if isinstance(exit_.code, int) else 1
        message = exit_.code if isinstance(exit_.code, str) else ""
    output = capsys.readouterr().out
    print(f"exit {status}: {output.strip()} {message}")
    return status, output.splitlines(), message


def worst(lines):
    """The worst distance printed in the summary"""
    summary = lines[-1]
    assert "worst" in summary, summary
    return float(summary.split("worst ")[1].split()[0])


# distance from the farthest N+ point to the tie

@pytest.mark.parametrize("distance, passes", [(19.0, True), (19.99, True), (20.0, True),
                                              (20.01, False), (21.0, False)])
def test_tie_beside_the_area(tmp_path, capsys, distance, passes):
    # The N+ area spans x = 0 to 1 um, so its far edge is DISTANCE from the tie.
    path = write_gds(tmp_path, n_plus((0, 0, 1, 1)) + tie((distance, 0, distance + 1, 1)))
    status, lines, _ = run_check([path], capsys)
    assert (status == 0) == passes
    if not passes:
        assert worst(lines) == pytest.approx(distance, abs=0.002)
        assert lines[0].startswith("LU.b: N+ area (0.000, 0.000) to (1.000, 1.000)")


@pytest.mark.parametrize("offset, passes", [(13.435, True), (14.849, False)])
def test_tie_on_the_diagonal(tmp_path, capsys, offset, passes):
    # The tie's corner lies OFFSET up and right of the area's far corner, so
    # 19.0 um and 21.0 um away in a straight line.
    path = write_gds(tmp_path, n_plus((0, 0, 1, 1)) + tie((offset, offset, offset + 1, offset + 1)))
    status, lines, _ = run_check([path], capsys)
    assert (status == 0) == passes
    if not passes:
        assert worst(lines) == pytest.approx(21.0, abs=0.002)


def test_far_end_of_a_long_area_fails(tmp_path, capsys):
    # The near end is 1 um from the tie but the far end 31 um.
    path = write_gds(tmp_path, n_plus((0, 0, 30, 1)) + tie((31, 0, 32, 1)))
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    assert worst(lines) == pytest.approx(31.0, abs=0.002)
    assert "out of reach (0.000, 0.000) to (11.000, 1.000)" in lines[0]


# worst of several areas

@pytest.mark.parametrize("mirrored", [False, True])
def test_worst_area_in_either_order(tmp_path, capsys, mirrored):
    # Areas 25 um and 21 um from a tie at the origin, listed and placed both ways.
    far = (-25, 0, -24, 1)
    near = (21, 0, 22, 1)
    if mirrored:
        far, near = (25, 0, 26, 1), (-21, 0, -20, 1)
    shapes = tie((0, 0, 1, 1)) + n_plus(far) + n_plus(near)
    if mirrored:
        shapes = tie((0, 0, 1, 1)) + n_plus(near) + n_plus(far)
    path = write_gds(tmp_path, shapes)
    status, lines, _ = run_check([path], capsys)
    assert status == 1
    assert worst(lines) == pytest.approx(25.0, abs=0.002)
    assert "2 of 2 N+ areas" in lines[-1]
    assert "farthest point 25.000 um" in lines[0]
    assert "farthest point 21.000 um" in lines[1]


def test_one_passing_area_beside_a_failing_one(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1)) + n_plus((-19, 0, -18, 1)) + n_plus((21, 0, 22, 1))
    status, lines, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 1
    assert "1 of 2 N+ areas" in lines[-1]


# what counts as N+ and as a tie

def test_n_plus_in_a_well_is_not_checked(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1)) + n_plus((50, 0, 51, 1)) + [(NWELL, (49, -1, 52, 2))]
    status, lines, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 0
    assert "0 N+ areas" in lines[-1]


def test_n_plus_under_pwell_block_is_not_checked(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1)) + n_plus((50, 0, 51, 1)) + [(PWELL_BLOCK, (49, -1, 52, 2))]
    status, _, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 0


def test_active_under_nsd_block_is_not_n_plus(tmp_path, capsys):
    shapes = tie((0, 0, 1, 1)) + n_plus((50, 0, 51, 1)) + [(NSD_BLOCK, (49, -1, 52, 2))]
    status, _, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 0


def test_p_plus_in_a_well_is_no_tie(tmp_path, capsys):
    shapes = n_plus((0, 0, 1, 1)) + tie((5, 0, 6, 1)) + [(NWELL, (4, -1, 7, 2))]
    status, lines, _ = run_check([write_gds(tmp_path, shapes)], capsys)
    assert status == 1
    assert "no substrate tie placed" in lines[0]


def test_no_tie_at_all_fails(tmp_path, capsys):
    status, lines, _ = run_check([write_gds(tmp_path, n_plus((0, 0, 1, 1)))], capsys)
    assert status == 1
    assert "no substrate tie placed" in lines[-1]


def test_tie_in_a_sub_cell_counts(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("tap")
    for layer in (ACTIV, PSD):
        child.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(19, 0))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    status, _, _ = run_check([path], capsys)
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


def test_cut_off_file_fails(tmp_path, capsys):
    path = write_gds(tmp_path, n_plus((0, 0, 1, 1)) + tie((5, 0, 6, 1)))
    path.write_bytes(path.read_bytes()[:60])
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "cannot read" in message


def test_missing_active_layer_fails(tmp_path, capsys):
    path = write_gds(tmp_path, [(METAL1, (0, 0, 1, 1))])
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "no shapes on Activ (1/0)" in message


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path, n_plus((0, 0, 1, 1)) + tie((5, 0, 6, 1)))
    status, _, message = run_check([path, "--top", "missing"], capsys)
    assert status != 0
    assert "no cell named missing" in message


def test_file_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "no top cell" in message


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for layer in (ACTIV, PSD):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    status, _, message = run_check([path], capsys)
    assert status != 0
    assert "name one with --top" in message
    status, _, _ = run_check([path, "--top", "second"], capsys)
    assert status == 0


# the script as a command

@pytest.mark.parametrize("distance, status", [(19.0, 0), (21.0, 1)])
def test_command_exit_status(tmp_path, distance, status):
    path = write_gds(tmp_path, n_plus((0, 0, 1, 1)) + tie((distance, 0, distance + 1, 1)))
    print(f"running scripts/check_latchup.py on a tie {distance} um away")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "check_latchup.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == status, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1].startswith("LU.b on top:")
