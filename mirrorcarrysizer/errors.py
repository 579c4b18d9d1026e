import tomllib
from pathlib import Path


class ViewError(RuntimeError):
    """A view of a cell could not be made, or a check of it could not run."""


def read_toml(path, error, prefix=""):
    """The tables of a TOML file, or error(prefix + what is wrong with it)."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{prefix}{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{prefix}{path} is not readable as TOML ({failure})") from None
