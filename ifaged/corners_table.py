import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_KEYS = {"name", "library", "process", "voltage", "temperature", "age", "kit_lib"}


class CornerError(ValueError):
    pass


def load(path=ROOT / "corners.toml"):
    try:
        rows = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    for row in rows:
        missing = _KEYS - set(row)
        extra = set(row) - _KEYS
        if missing or extra:
            raise CornerError(f"{path}: corner {row.get('name')}: "
                              f"{'missing ' + sorted(missing)[0] if missing else 'unknown key ' + sorted(extra)[0]}")
    return rows


def find(name, path=ROOT / "corners.toml"):
    for row in load(path):
        if row["name"] == name:
            return row
    raise CornerError(f"unknown corner '{name}'")
