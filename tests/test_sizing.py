from pathlib import Path

import pytest

from mirrorcarrysizer import cli, pcells
from mirrorcarrysizer.cell import widths as sizing_file


def test_cells_are_at_their_start_or_at_the_loops_last_row(project):
    """A cell with a sizing log is drawn at the widths its last row kept, any other at its start."""
    from mirrorcarrysizer.sizing import loop

    tuned = 0
    for cell in sorted(pcells.CELLS):
        start, reason = sizing_file.starting(cell)
        assert reason
        if loop.log_path(cell).is_file():
            widths, iteration = loop.chosen(cell)
            assert sizing_file.current(cell) == widths
            assert f"iteration {iteration} of sizing.csv" in Path(f"cells/{cell}/sizing.toml").read_text()
            tuned += 1
        else:
            assert sizing_file.current(cell) == start
    assert tuned >= 1


def test_missing_sizing_file(project):
    Path("cells/mi_prio_1/sizing.toml").unlink()
    with pytest.raises(sizing_file.SizingError, match="missing"):
        sizing_file.current("mi_prio_1")


def test_garbled_sizing_file(project):
    Path("cells/mi_prio_1/sizing.toml").write_text("[width\nMN1 = ")
    with pytest.raises(sizing_file.SizingError, match="TOML"):
        sizing_file.current("mi_prio_1")


def _edit(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new))


# Damaged cell sizing files: the text replaced, its replacement, what the error names
@pytest.mark.parametrize("old, new, names", [
    ("MN3 = 0.65\n", "", "MN3"),
    ("MN3 = 0.65\n", "MN3 = 0.65\nMN9 = 0.65\n", "MN9"),
    ("MN3 = 0.65", 'MN3 = "wide"', "MN3"),
    ("MN3 = 0.65", "MN3 = 0.70", "MN3.*0.7"),
    ('cell = "mi_prio_1"', 'cell = "mi_majb_1"', "mi_majb_1"),
])
def test_damaged_sizing_is_refused(prio_at_start, old, new, names):
    _edit("cells/mi_prio_1/sizing.toml", old, new)
    with pytest.raises(sizing_file.SizingError, match=names):
        sizing_file.current("mi_prio_1")


def test_start_needs_a_reason(project):
    _edit("spec/sizing.toml", 'reason = "the kit', 'why = "the kit')
    with pytest.raises(sizing_file.SizingError, match="reason"):
        sizing_file.starting("mi_majb_1")


@pytest.mark.parametrize("content", [None, "cell = [", ""])
def test_gds_is_not_written_from_a_bad_sizing(project, capsys, content):
    path = Path("cells/mi_prio_1/sizing.toml")
    if content is None:
        path.unlink()
    else:
        path.write_text(content)
    assert cli.main(["gds", "mi_prio_1", "--out", "build/gds"]) == 1
    assert "mi_prio_1" in capsys.readouterr().err
    assert not Path("build/gds/mi_prio_1.gds").exists()


def test_unknown_cell(project, capsys):
    assert cli.main(["gds", "mi_nope_1"]) == 1
    assert "unknown cell" in capsys.readouterr().err
