import hashlib
import os
import re
from pathlib import Path

DECKS = Path(__file__).parent / "decks"

_CONTINUOUS = ["models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors"]
_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
_LIBRARY = re.compile(r"^\s*\.lib\s+(\"[^\"]+\"|'[^']+'|\S+)\s+\S+", re.IGNORECASE)


# relative tolerance, truncation error factor and least charge tolerance (C) of a deck unless
# the caller sets them
RELTOL = 1e-3
TRTOL = 0.15
CHGTOL = 1e-16


class DeckError(RuntimeError):
    pass


def tolerance(value):
    """a tolerance as the decks write it (1e-3)"""
    return f"{value:.0e}".replace("e-0", "e-")


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the device models cannot be found")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise DeckError(f"device models not found under {path}")
    return path


def model_lines(process, res="typical", cap="typical"):
    if process not in _PROCESSES:
        raise DeckError(f"unknown process '{process}'")
    combined = combined_dir()
    continuous = combined / "continuous"
    rc = "nom" if res == "typical" else res
    cc = "nom" if cap == "typical" else cap
    files = [continuous / f"parameters_fet_{process}.spice",
             continuous / f"parameters_res_{rc}.spice",
             continuous / f"parameters_cap_{cc}.spice"]
    files += [continuous / f"{name}.spice" for name in _CONTINUOUS]
    files += [combined / "corners" / f"{process}.spice",
              combined / "corners" / process / "specialized_cells.spice",
              combined / "rescap" / f"res_{res}__cap_{cap}.spice",
              combined / "rescap" / f"res_{res}__cap_{cap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise DeckError(f"model file missing: {path}")
    return "\n".join(f".include {path}" for path in files)


def render(template, **fields):
    text = (DECKS / template).read_text()
    try:
        return text.format(**fields)
    except KeyError as missing:
        raise DeckError(f"deck {template} needs field {missing}") from None


def spiceinit_text():
    return (DECKS / "spiceinit").read_text()


def included_files(deck_text, base=None):
    """every file a deck pulls in, followed through nested includes"""
    seen = []
    pending = [(line, Path(base or ".")) for line in deck_text.splitlines()]
    while pending:
        line, directory = pending.pop(0)
        path = _included(line, directory)
        if path is None or path in seen:
            continue
        seen.append(path)
        pending.extend((inner, path.parent)
                       for inner in path.read_text(errors="replace").splitlines())
    return seen


def _included(line, directory):
    """the file an include or library line names, or None for another line"""
    match = _INCLUDE.match(line) or _LIBRARY.match(line)
    if not match:
        return None
    name = match.groups()[-1].strip("\"'")
    path = (Path(name) if os.path.isabs(name) else directory / name).resolve()
    if not path.is_file():
        raise DeckError(f"included file missing: {path}")
    return path


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def portable_text(deck_text, base=None):
    """the deck's own include and library lines name their files by digest"""
    lines = []
    for line in deck_text.splitlines():
        path = _included(line, Path(base or "."))
        if path is not None:
            match = _INCLUDE.match(line) or _LIBRARY.match(line)
            start, end = match.span(len(match.groups()))
            line = line[:start] + f"sha256:{file_digest(path)}" + line[end:]
        lines.append(line)
    return "\n".join(lines)
