"""XSPICE table2D data files"""

import re
from pathlib import Path

import numpy

from essotables.engine.files import write_atomic
from essotables.table import Table, TableError

# a plain decimal number; ngspice would read engineering suffixes and underscores differently from Python
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_COUNT = re.compile(r"\d+")


class TableFileError(ValueError):
    pass


def write_table2d(path: Path, x: numpy.ndarray, y: numpy.ndarray, values: numpy.ndarray,
                  comments: list[str]) -> None:
    """A table2D file of values[ix, iy], the first index along x, with the comments at its top"""
    path = Path(path)

    # check the grid with the project's own table, then as it will be written
    try:
        table = Table([x, y], values, names=["x", "y"])
    except TableError as error:
        raise TableFileError(f"{path}: {error}") from None
    x, y = (numpy.asarray(axis, dtype=float) for axis in table.axes)
    values = numpy.asarray(values, dtype=float)
    for name, axis in (("x", x), ("y", y)):
        # two points that differ only past the tenth digit would be written equal
        written = numpy.array([float(_text(number)) for number in axis])
        index = _not_increasing(written)
        if index is not None:
            raise TableFileError(
                f"{path}: {name} axis is not strictly increasing as written: index {index} "
                f"({_text(axis[index])}) is not above index {index - 1} ({_text(axis[index - 1])})"
            )

    # comments, counts, axes, then one row for each y
    lines = [f"* {line}" for comment in comments for line in (comment.splitlines() or [""])]
    lines += [str(x.size), str(y.size), _row(x), _row(y)]
    lines += [_row(values[:, index]) for index in range(y.size)]
    write_atomic(path, "\n".join(lines) + "\n")


def read_table2d(path: Path) -> tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]:
    """x, y and values[ix, iy] of a table2D file, refusing whatever ngspice would misread"""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableFileError(f"table file {path} cannot be read: {error}") from None

    # Empty lines are dropped, as ngspice merges them into the line before; a line of spaces is a real line.
    lines = [(number, line) for number, line in enumerate(text.split("\n"), 1) if line]

    # counts and axes
    real = iter((number, line) for number, line in lines if not line.startswith("*"))
    ix = _count(path, next(real, None), "x")
    iy = _count(path, next(real, None), "y")
    axes = []
    for name, count in (("x", ix), ("y", iy)):
        found = next(real, None)
        axis = _numbers(path, found, count, f"{name} values")
        index = _not_increasing(axis)
        if index is not None:
            raise TableFileError(
                f"{path}, line {found[0]}: {name} axis is not strictly increasing: index {index} "
                f"({_text(axis[index])}) is not above index {index - 1} ({_text(axis[index - 1])})"
            )
        axes.append(axis)
    x, y = axes

    # one row for each y; ngspice 45 leaves missing rows at zero and writes extra rows past the end of its array
    rows = []
    last = 0
    for number, line in real:
        if len(rows) == iy:
            raise TableFileError(f"{path}, line {number}: a row past the {iy} rows that iy counts")
        rows.append(_numbers(path, (number, line), ix, f"values of y index {len(rows)}"))
        last = number
    if len(rows) < iy:
        raise TableFileError(f"{path}: the file ends at line {len(text.splitlines())} after {len(rows)} of {iy} rows")

    # ngspice 45 takes a comment after the last row for missing data and leaves the model's output at zero
    trailing = [number for number, line in lines if number > last and line.startswith("*")]
    if trailing:
        raise TableFileError(f"{path}, line {trailing[0]}: a comment after the last row, "
                             "which table2D takes for missing data")
    return x, y, numpy.array(rows).T


def lookup(x, y, values) -> Table:
    """The table's bilinear interpolation, as table2D gives it inside the grid"""
    return Table([x, y], values, names=["x", "y"])


def _text(number: float) -> str:
    return f"{number:.10g}"


def _row(numbers) -> str:
    return " ".join(_text(number) for number in numbers)


def _not_increasing(axis: numpy.ndarray) -> int | None:
    bad = numpy.flatnonzero(numpy.diff(axis) <= 0)
    return int(bad[0]) + 1 if bad.size else None


def _count(path: Path, found, name: str) -> int:
    if found is None:
        raise TableFileError(f"{path}: the file ends before the count of {name} values")
    number, line = found
    words = line.split()
    if len(words) != 1 or not _COUNT.fullmatch(words[0]):
        raise TableFileError(f"{path}, line {number}: the count of {name} values must be one integer, "
                             f"found {line.strip()!r}")
    count = int(words[0])
    if count < 2:
        raise TableFileError(f"{path}, line {number}: {count} {name} value(s), table2D needs at least 2")
    return count


def _numbers(path: Path, found, count: int, what: str) -> numpy.ndarray:
    if found is None:
        raise TableFileError(f"{path}: the file ends before the {what}")
    number, line = found
    words = line.split()
    if len(words) != count:
        raise TableFileError(f"{path}, line {number}: {len(words)} {what}, {count} expected on one line")
    for word in words:
        if not _NUMBER.fullmatch(word):
            raise TableFileError(f"{path}, line {number}: {word!r} among the {what} is not a number")
    numbers = numpy.array([float(word) for word in words])
    if not numpy.isfinite(numbers).all():
        word = words[int(numpy.flatnonzero(~numpy.isfinite(numbers))[0])]
        raise TableFileError(f"{path}, line {number}: {word!r} among the {what} is not finite")
    return numbers
