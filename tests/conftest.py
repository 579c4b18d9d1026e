import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project's sources in a temp folder, as the working directory."""
    for name in ("cells", "spec"):
        shutil.copytree(ROOT / name, tmp_path / name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def sized(project):
    """The project copy with the locked limits, which hold the corners."""
    (project / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "mirrorcarry.limits.toml", project / "signoff")
    return project


LIBERTY_CASES = ROOT / "tests" / "cases" / "liberty"


@pytest.fixture
def liberty_project(project):
    """The project copy with the test Liberty and its reference point in place of the characterised ones."""
    (project / "lib").mkdir(exist_ok=True)
    shutil.copy(LIBERTY_CASES / "mirrorcarry__tt_025C_1v80.lib", project / "lib")
    shutil.copy(LIBERTY_CASES / "characterise.toml", project / "spec")
    return project


@pytest.fixture
def prio_at_start(project):
    """The project copy with mi_prio_1 published at its starting widths, which the edit tests expect."""
    from mirrorcarrysizer.cell import widths as sizing_file
    from mirrorcarrysizer.sizing.publish import publish
    publish("mi_prio_1", sizing_file.starting("mi_prio_1")[0], "starting sizing of spec/sizing.toml")
    return project
