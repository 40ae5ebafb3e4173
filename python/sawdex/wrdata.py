"""ngspice wrdata reader."""

import pathlib

import numpy as np


def _columns(header):
    """Return each name of the header with the columns it takes (one real, two complex)."""
    names = header.split()
    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    return columns, len(names)


def read(path, names):
    """Read the named vectors from a wrdata file written with wr_singlescale and wr_vecnames.

    A vector written as two columns of the same name is returned complex.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise ValueError(f"{path}: no header line")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the last line ends without a newline, so the writer may have stopped inside it")

    # map the header onto columns
    columns, width = _columns(lines[0])
    wanted = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise ValueError(f"{path}: no column {name!r} (columns are {', '.join(columns)})")
        wanted[name] = columns[key]

    # parse the numbers, row by row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: the record holds no points")
    table = np.array(rows)

    # split out the vectors asked for
    result = {}
    for name, place in wanted.items():
        if len(place) == 2:
            result[name] = table[:, place[0]] + 1j * table[:, place[1]]
        else:
            result[name] = table[:, place[0]].copy()
    return result
