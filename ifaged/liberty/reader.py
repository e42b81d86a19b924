"""timing tables of one cell of a library, values included: a library this project wrote, or
the kit's for the comparison of a report"""
import pathlib

from ifaged.liberty import header as kit

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class ReaderError(RuntimeError):
    pass


def _floats(attribute, where):
    try:
        values = kit._numbers(attribute)
    except (TypeError, ValueError):
        raise ReaderError(f"{where}: a value is not a number") from None
    if not values:
        raise ReaderError(f"{where}: no values")
    return values


def timing_tables(path, cell, names=TABLES):
    """{arc key: {table: (index_1, index_2, rows)}} of every timing group of the cell; a 1-D
    constraint table has index_2 None and one row"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such library")
    try:
        text = kit._read_text(path)
        library = kit._parse(kit._header_text(text, path) + kit._cell_text(text, path, cell)
                             + "\n}\n", path)
    except kit.KitError as error:
        raise ReaderError(str(error)) from None
    arcs = {}
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        name = str(kit._plain(pin.args[0]))
        for timing in pin.get_groups("timing"):
            fields = {key: timing.get_attribute(key) for key in ("related_pin", "timing_type")}
            if any(value is None for value in fields.values()):
                raise ReaderError(f"{path}: {cell} pin {name} has a timing group without "
                                  f"related_pin or timing_type")
            key = (f"{kit._plain(fields['related_pin'])} to {name} "
                   f"({kit._plain(fields['timing_type'])})")
            if key in arcs:
                raise ReaderError(f"{path}: {cell} {key} appears twice")
            tables = {}
            for group in timing.groups:
                if group.group_name not in names:
                    continue
                where = f"{path}: {cell} {key} {group.group_name}"
                index_1 = _floats(group.get_attribute("index_1"), f"{where} index_1")
                rows = group.get_attribute("values")
                if rows is None:
                    raise ReaderError(f"{where}: no values")
                rows = [_floats([row], f"{where} values") for row in rows]
                if group.get_attribute("index_2") is None and \
                        group.group_name in CONSTRAINT_TABLES:
                    if len(rows) != 1 or len(rows[0]) != len(index_1):
                        raise ReaderError(f"{where}: values are not one row of {len(index_1)}")
                    tables[group.group_name] = (index_1, None, rows)
                    continue
                index_2 = _floats(group.get_attribute("index_2"), f"{where} index_2")
                if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                    raise ReaderError(f"{where}: values are not {len(index_1)} rows of "
                                      f"{len(index_2)}")
                tables[group.group_name] = (index_1, index_2, rows)
            arcs[key] = tables
    if not arcs:
        raise ReaderError(f"{path}: {cell} has no timing groups")
    return arcs
