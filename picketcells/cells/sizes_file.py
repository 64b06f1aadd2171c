"""Sizes file reader"""
import os


def cell_table(path, cell, error):
    """The [CELL.NAME] tables of a sizes file; raises error naming the file."""
    import tomllib
    if not os.path.isfile(path):
        raise error("sizes file %s not found" % path)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise error("sizes file %s is not valid TOML: %s" % (path, e))
    table = data.get(cell)
    if not isinstance(table, dict):
        raise error("sizes file %s has no [%s] tables" % (path, cell))
    return table
