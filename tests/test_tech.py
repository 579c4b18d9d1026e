import pytest

from mirrorcarrysizer import tech


@pytest.mark.parametrize("width, expected", [
    (0.42, (1, 0.42)),
    (0.65, (1, 0.65)),
    (0.84, (2, 0.42)),
    (1.30, (2, 0.65)),
])
def test_nfet_fingers(width, expected):
    assert tech.fingers("nfet_01v8", width) == expected


@pytest.mark.parametrize("width", [0.41, 0.66, 0.75, 0.83])
def test_nfet_gap_is_refused(width):
    with pytest.raises(tech.IllegalWidth) as error:
        tech.check_width("nfet_01v8", width, where="MN1")
    assert "MN1" in str(error.value) and "nfet_01v8" in str(error.value)
    assert str(width) in str(error.value)


def test_pfet_fingers():
    assert tech.fingers("pfet_01v8_hvt", 1.00) == (1, 1.00)
    assert tech.fingers("pfet_01v8_hvt", 1.01) == (2, 0.505)
    with pytest.raises(tech.IllegalWidth):
        tech.fingers("pfet_01v8_hvt", 0.41)


def test_width_off_the_grid_is_refused():
    with pytest.raises(tech.IllegalWidth, match="grid"):
        tech.fingers("nfet_01v8", 0.655)


def test_unknown_device_is_refused():
    with pytest.raises(tech.IllegalWidth, match="unknown device"):
        tech.fingers("nfet_99v9", 0.5)


def test_legal_widths_skip_the_gap():
    widths = tech.legal_widths("nfet_01v8", 1.0)
    assert 0.65 in widths and 0.84 in widths
    assert not [w for w in widths if 0.655 < w < 0.835]
    assert widths == sorted(widths)


def test_kit_root(monkeypatch):
    assert (tech.kit_root() / "libs.tech").is_dir()
    with pytest.raises(tech.MissingKit, match="nokit"):
        tech.kit_root("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.MissingKit):
        tech.kit_root()
