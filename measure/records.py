"""Reading the plain number tables that the decks write with echo."""

import math
import os
import pathlib


class RecordError(ValueError):
    """A deck's table is missing, short, or holds something that is not a number."""


def run_folder(argv):
    """The folder of one run: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return pathlib.Path(argv[1])
    if "SIGNOFF_DIR" not in os.environ:
        raise RecordError("no run folder given and SIGNOFF_DIR is not set")
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def _lines(path):
    """(line number, fields) of each non-blank line of a deck's table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip():
            yield number, line.split()


def _number(path, number, field):
    """A finite float; ngspice writes nan or inf where a vector divides by zero."""
    try:
        value = float(field)
    except ValueError as error:
        raise RecordError(f"{path}:{number}: {error}") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{number}: {field} is not a finite number")
    return value


def read_table(path, columns, rows=None):
    """Rows of exactly `columns` finite numbers; with `rows`, exactly that many rows."""
    table = []
    for number, fields in _lines(path):
        if len(fields) != columns:
            raise RecordError(f"{path}:{number}: expected {columns} fields, got {len(fields)}")
        table.append([_number(path, number, field) for field in fields])
    if not table:
        raise RecordError(f"{path} is empty")
    if rows is not None and len(table) != rows:
        raise RecordError(f"{path}: expected {rows} rows, got {len(table)}")
    return table


def read_settings(path, names):
    """One `name value` pair a line; every name must be there."""
    settings = {}
    for number, fields in _lines(path):
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected a name and a value")
        settings[fields[0]] = _number(path, number, fields[1])
    missing = [name for name in names if name not in settings]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return settings
