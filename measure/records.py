"""Reading the plain number tables that the decks write with echo."""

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


def read_table(path, columns, rows=None):
    """Rows of exactly `columns` numbers; with `rows`, exactly that many rows."""
    table = []
    for number, fields in _lines(path):
        if len(fields) != columns:
            raise RecordError(f"{path}:{number}: expected {columns} fields, got {len(fields)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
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
        try:
            settings[fields[0]] = float(fields[1])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    missing = [name for name in names if name not in settings]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return settings
