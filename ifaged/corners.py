import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

REPOSITORY = Path(__file__).resolve().parents[1]
CORNERS_TOML = REPOSITORY / "corners.toml"

CELL_GROUP = re.compile(r"^\s*cell\s*\(")
CORNER_PROCESS = re.compile(r"^([a-z]{2})_")
CCSNOISE = "_ccsnoise"
PROJECT_KEYS = ("name", "library", "process", "voltage", "temperature", "age", "kit_lib")


class CornerError(RuntimeError):
    pass


def kit_lib_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit Liberty folder cannot be found")
    pdk = os.environ.get("PDK") or "sky130A"
    return Path(root) / pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _number(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{path}: {what} is not a number ({value!r})")
    return float(value)


def read_header(path):
    path = Path(path)
    lines = []
    closed = False
    try:
        with path.open(encoding="utf-8") as handle:
            for line in handle:
                if CELL_GROUP.match(line):
                    closed = True
                    break
                lines.append(line)
    except UnicodeDecodeError as error:
        raise CornerError(f"{path}: header is not text ({error})") from None

    # the slice stops inside the library group and is closed by hand. A file
    # without cells is already a whole library and is parsed as it stands.
    text = "".join(lines) + ("}\n" if closed else "")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CornerError(f"{path}: header cannot be parsed ({error})") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise CornerError(f"{path}: header is not a library group")
    return library


def read_corner(path):
    path = Path(path)
    library = read_header(path)

    groups = library.get_groups("operating_conditions")
    if not groups:
        raise CornerError(f"{path}: no operating_conditions group in the header")
    if len(groups) > 1:
        raise CornerError(f"{path}: {len(groups)} operating_conditions groups in the header, "
                          "expected exactly one")
    conditions = groups[0]
    if len(conditions.args) != 1:
        raise CornerError(f"{path}: operating_conditions group has no single name")
    corner = _text(conditions.args[0])

    values = {}
    for key in ("process", "voltage", "temperature"):
        if conditions.get(key) is None:
            raise CornerError(f"{path}: operating_conditions ({corner}) has no {key}")
        values[key] = _number(conditions[key], f"operating_conditions {key}", path)

    # nom_* must describe the same corner, otherwise the header is ambiguous
    for key in ("voltage", "temperature"):
        name = f"nom_{key}"
        if library.get(name) is None:
            raise CornerError(f"{path}: no {name} in the header")
        nominal = _number(library[name], name, path)
        if nominal != values[key]:
            raise CornerError(f"{path}: {name} {nominal:g} differs from operating_conditions "
                              f"{key} {values[key]:g}")

    # every kit file gives process 1, so the process corner comes from the name
    match = CORNER_PROCESS.match(corner)
    if not match:
        raise CornerError(f"{path}: corner name {corner} does not start with a process corner")

    return {
        "file": path.name,
        "library": _text(library.args[0]),
        "corner": corner,
        "process": match.group(1),
        "process_factor": values["process"],
        "voltage": values["voltage"],
        "temperature": values["temperature"],
        "duplicate_of": None,
    }


def _conditions(row):
    return (row["corner"], row["process_factor"], row["voltage"], row["temperature"])


def shipped_corners(lib_dir=None):
    folder = Path(lib_dir) if lib_dir is not None else kit_lib_dir()
    if not folder.is_dir():
        raise CornerError(f"{folder}: kit Liberty folder does not exist")
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise CornerError(f"{folder}: no .lib files in the kit Liberty folder")

    rows = [read_corner(path) for path in paths]

    # ccsnoise duplicates
    for row in rows:
        stem = Path(row["file"]).stem
        if not stem.endswith(CCSNOISE):
            continue
        sibling = stem[:-len(CCSNOISE)] + ".lib"
        matches = [other["file"] for other in rows
                   if other is not row
                   and not Path(other["file"]).stem.endswith(CCSNOISE)
                   and _conditions(other) == _conditions(row)]
        if sibling in matches:
            row["duplicate_of"] = sibling
        elif matches:
            row["duplicate_of"] = matches[0]
    return rows


def _outermost(shipped, process, voltage, hottest):
    candidates = [row for row in shipped if row["duplicate_of"] is None]
    if not candidates:
        raise CornerError("no shipped corners to compare against")
    sign = -1 if hottest else 1

    # ties on temperature go to the same process, then the nearest voltage
    def rank(row):
        return (sign * row["temperature"],
                row["process"] != process,
                abs(row["voltage"] - voltage) if voltage is not None else 0.0,
                row["file"])
    return min(candidates, key=rank)


def hottest_corner(shipped, process=None, voltage=None):
    return _outermost(shipped, process, voltage, hottest=True)


def coldest_corner(shipped, process=None, voltage=None):
    return _outermost(shipped, process, voltage, hottest=False)


def corner_status(corner, shipped):
    hottest = hottest_corner(shipped, corner["process"], corner["voltage"])
    coldest = coldest_corner(shipped, corner["process"], corner["voltage"])
    if corner["temperature"] > hottest["temperature"]:
        beyond = corner["temperature"] - hottest["temperature"]
        return f"extrapolated, {beyond:g} C beyond the hottest shipped corner ({hottest['corner']})"
    if corner["temperature"] < coldest["temperature"]:
        below = coldest["temperature"] - corner["temperature"]
        return f"extrapolated, {below:g} C below the coldest shipped corner ({coldest['corner']})"
    for row in shipped:
        if (row["process"], row["voltage"], row["temperature"]) == (
                corner["process"], corner["voltage"], corner["temperature"]):
            return "kit corner"
    return "interpolated"


def read_project_corners(corners_toml):
    path = Path(corners_toml)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"{path}: project corner file does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: cannot be parsed ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] tables")

    corners = []
    for index, entry in enumerate(entries):
        label = entry.get("name", f"#{index + 1}")
        for key in PROJECT_KEYS:
            if key not in entry:
                raise CornerError(f"{path}: corner {label} has no key {key}")
        for key in entry:
            if key not in PROJECT_KEYS:
                raise CornerError(f"{path}: corner {label} has unknown key {key}")
        for key in ("voltage", "temperature"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CornerError(f"{path}: corner {label} key {key} is not a number ({value!r})")
        for key in ("name", "library", "process", "age", "kit_lib"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise CornerError(f"{path}: corner {label} key {key} is not a name ({entry[key]!r})")
        corners.append({key: entry[key] for key in PROJECT_KEYS}
                       | {"voltage": float(entry["voltage"]),
                          "temperature": float(entry["temperature"])})
    return corners


def find_corner(name, corners_toml=CORNERS_TOML):
    for corner in read_project_corners(corners_toml):
        if corner["name"] == name:
            return corner
    raise CornerError(f"{corners_toml}: unknown corner {name}")


def mission_rows(corners_toml, lib_dir=None, shipped=None):
    path = Path(corners_toml)
    if shipped is None:
        shipped = shipped_corners(lib_dir)
    kit_libs = {Path(row["file"]).stem for row in shipped}

    rows = []
    for corner in read_project_corners(path):
        if corner["kit_lib"] not in kit_libs:
            raise CornerError(f"{path}: corner {corner['name']} key kit_lib names "
                              f"{corner['kit_lib']}, which is not a shipped .lib file")
        rows.append(corner | {"status": corner_status(corner, shipped)})
    return rows


def _volts(value):
    text = f"{value:.2f}"
    return text if float(text) == value else f"{value:g}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def report_text(corners_toml=CORNERS_TOML, lib_dir=None):
    shipped = shipped_corners(lib_dir)
    project = mission_rows(corners_toml, shipped=shipped)
    duplicates = [row for row in shipped if row["duplicate_of"]]

    lines = [
        "Generated by `make reports/corners.md` from the operating_conditions group "
        "of each kit Liberty file.",
        "",
        "# Library corners",
        "",
    ]

    distinct = len(shipped) - len(duplicates)
    design = (f"This report lists every shipped corner of sky130_fd_sc_hd, taken from the "
              f"{len(shipped)} Liberty files of the kit.")
    if duplicates:
        names = " and ".join(row["file"] for row in duplicates)
        design += (f" The ccsnoise files {names} have the same operating conditions as "
                   f"another file and are listed as duplicates of it, so the kit has "
                   f"{distinct} distinct corners.")
    lines += [design, ""]

    factors = {row["process_factor"] for row in shipped}
    if len(factors) == 1:
        lines += [f"Every file gives a process factor of {factors.pop():g} in its "
                  "operating_conditions, so the process column is taken from the prefix of "
                  "the corner name. In every file nom_voltage and nom_temperature equal the "
                  "operating conditions.", ""]
    else:
        lines += ["The process column is taken from the prefix of the corner name. In every "
                  "file nom_voltage and nom_temperature equal the operating conditions.", ""]

    lines += ["## Shipped corners", ""]
    ordered = sorted(shipped, key=lambda row: (row["process"], row["temperature"],
                                               row["voltage"], row["file"]))
    lines += _table(["file", "corner", "process", "V", "C", "duplicate of"],
                    [[row["file"], row["corner"], row["process"], _volts(row["voltage"]),
                      f"{row['temperature']:g}", row["duplicate_of"] or ""]
                     for row in ordered])
    lines.append("")

    hottest = hottest_corner(shipped)
    coldest = coldest_corner(shipped)
    lines += [
        "## Project corners",
        "",
        "The project corners are read from corners.toml. A corner is a kit corner when its "
        "process, voltage and temperature equal those of a shipped corner. It is extrapolated "
        f"when its temperature lies above the hottest shipped temperature "
        f"({hottest['temperature']:g} C) or below the coldest ({coldest['temperature']:g} C), "
        "and interpolated otherwise. Each project library takes its header from the kit file "
        "named in the table.",
        "",
    ]
    lines += _table(["library", "process", "V", "C", "age", "kit header from", "status"],
                    [[row["library"], row["process"], _volts(row["voltage"]),
                      f"{row['temperature']:g}", row["age"], row["kit_lib"], row["status"]]
                     for row in project])
    lines.append("")
    return "\n".join(lines)


def write_report(path, corners_toml=CORNERS_TOML, lib_dir=None):
    text = report_text(corners_toml, lib_dir)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ifaged.corners",
        description="write the shipped and project corner report")
    parser.add_argument("report", help="markdown file to write")
    parser.add_argument("--corners", default=str(CORNERS_TOML), help="project corner file")
    parser.add_argument("--lib-dir", default=None, help="kit Liberty folder")
    args = parser.parse_args(argv)
    try:
        write_report(args.report, args.corners, args.lib_dir)
    except CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
