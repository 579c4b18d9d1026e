import pytest

from mirrorcarrysizer import tech


@pytest.mark.parametrize("width, expected", [
    (0.42, (0.42,)),
    (0.65, (0.65,)),
    (0.84, (0.42, 0.42)),
    (1.30, (0.65, 0.65)),
    (1.31, (0.44, 0.435, 0.435)),
    (2.60, (0.65, 0.65, 0.65, 0.65)),
    (2.61, (0.525, 0.525, 0.52, 0.52, 0.52)),
    (3.00, (0.6,) * 5),
])
def test_nfet_fingers(width, expected):
    assert tech.fingers("nfet_01v8", width) == expected


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8_hvt", "pfet_01v8"])
def test_every_total_splits_on_the_grid(device):
    kind = tech.DEVICES[device]
    for total in tech.legal_widths(device, 3.00):
        split = tech.fingers(device, total)
        assert round(sum(split), 3) == total
        assert max(split) - min(split) <= 0.005 + 1e-9
        assert all(round(f * 1000) % 5 == 0 for f in split)
        assert kind.finger_min <= min(split) and max(split) <= kind.finger_max
        one_fewer = len(split) - 1
        assert one_fewer == 0 or total > one_fewer * kind.finger_max, f"{device} {total}: {split}"


@pytest.mark.parametrize("width", [0.41, 0.66, 0.75, 0.83])
def test_nfet_gap_is_refused(width):
    with pytest.raises(tech.IllegalWidth) as error:
        tech.check_width("nfet_01v8", width, where="MN1")
    assert "MN1" in str(error.value) and "nfet_01v8" in str(error.value)
    assert str(width) in str(error.value)


def test_pfet_fingers():
    assert tech.fingers("pfet_01v8_hvt", 1.00) == (1.00,)
    assert tech.fingers("pfet_01v8_hvt", 1.01) == (0.505, 0.505)
    assert tech.fingers("pfet_01v8_hvt", 2.00) == (1.00, 1.00)
    assert tech.fingers("pfet_01v8_hvt", 2.01) == (0.67, 0.67, 0.67)
    assert tech.fingers("pfet_01v8_hvt", 2.08) == (0.695, 0.695, 0.69)
    with pytest.raises(tech.IllegalWidth):
        tech.fingers("pfet_01v8_hvt", 0.41)


def test_width_off_the_grid_is_refused():
    with pytest.raises(tech.IllegalWidth, match="grid"):
        tech.fingers("nfet_01v8", 0.655)


def test_unknown_device_is_refused():
    with pytest.raises(tech.IllegalWidth, match="unknown device"):
        tech.fingers("nfet_99v9", 0.5)


def test_legal_widths_skip_the_gap():
    widths = tech.legal_widths("nfet_01v8", 3.0)
    assert 0.65 in widths and 0.84 in widths and 3.0 in widths
    assert not [w for w in widths if 0.655 < w < 0.835]
    assert len(widths) == (65 - 42 + 1) + (300 - 84 + 1)
    assert widths == sorted(widths)
    assert len(tech.legal_widths("pfet_01v8_hvt", 3.0)) == 300 - 42 + 1


def test_kit_root(monkeypatch):
    assert (tech.kit_root() / "libs.tech").is_dir()
    with pytest.raises(tech.MissingKit, match="nokit"):
        tech.kit_root("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.MissingKit):
        tech.kit_root()
