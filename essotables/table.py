"""Lookup tables on rectangular grids."""

from collections.abc import Sequence
from itertools import product

import numpy


class TableError(ValueError):
    pass


class Table:
    def __init__(
        self,
        axes: Sequence,
        values,
        names: Sequence[str] | None = None,
        extrapolate: bool = False,
    ):
        # check the axis list and names
        if isinstance(axes, numpy.ndarray):
            axes = list(axes)
        if isinstance(axes, (str, bytes)) or not isinstance(axes, Sequence):
            raise TableError(f"axes must be a list of arrays, got {type(axes).__name__}")
        if len(axes) == 0:
            raise TableError("a table needs at least one axis")
        if names is None:
            names = [None] * len(axes)
        else:
            names = list(names)
            if len(names) != len(axes):
                raise TableError(f"{len(names)} names given for {len(axes)} axes")
        self._names = tuple(names)
        self._extrapolate = bool(extrapolate)

        # check each axis
        checked = []
        for number, axis in enumerate(axes):
            label = self._label(number)
            try:
                axis = numpy.array(axis, dtype=float)
            except (TypeError, ValueError) as error:
                raise TableError(f"{label} is not numeric: {error}") from None
            if axis.ndim != 1:
                raise TableError(f"{label} must be one-dimensional, got shape {axis.shape}")
            if axis.size < 2:
                raise TableError(f"{label} has {axis.size} point(s), at least 2 are needed")
            bad = numpy.flatnonzero(~numpy.isfinite(axis))
            if bad.size:
                index = int(bad[0])
                raise TableError(f"{label}: index {index} is {axis[index]!r}, not finite")
            steps = numpy.diff(axis)
            bad = numpy.flatnonzero(steps <= 0)
            if bad.size:
                index = int(bad[0]) + 1
                kind = "repeats" if steps[index - 1] == 0 else "is below"
                raise TableError(
                    f"{label} must be strictly increasing: index {index} ({axis[index]!r}) "
                    f"{kind} index {index - 1} ({axis[index - 1]!r})"
                )
            axis.setflags(write=False)
            checked.append(axis)
        self._axes = tuple(checked)

        # check the values against the grid
        shape = tuple(axis.size for axis in self._axes)
        try:
            values = numpy.array(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"values are not numeric: {error}") from None
        if values.shape != shape:
            raise TableError(f"values have shape {values.shape}, the axes need {shape}")
        bad = numpy.argwhere(~numpy.isfinite(values))
        if bad.size:
            index = tuple(int(i) for i in bad[0])
            raise TableError(f"value at index {index} is {values[index]!r}, not finite")
        values.setflags(write=False)
        self._values = values

    @property
    def axes(self) -> tuple[numpy.ndarray, ...]:
        return self._axes

    @property
    def values(self) -> numpy.ndarray:
        return self._values

    @property
    def ndim(self) -> int:
        return len(self._axes)

    @property
    def names(self) -> tuple[str | None, ...]:
        return self._names

    @property
    def extrapolate(self) -> bool:
        return self._extrapolate

    def __repr__(self) -> str:
        shape = "x".join(str(axis.size) for axis in self._axes)
        return f"Table({shape}, names={list(self._names)}, extrapolate={self._extrapolate})"

    def __call__(self, *coordinates):
        if len(coordinates) != self.ndim:
            raise TableError(f"table has {self.ndim} axes, got {len(coordinates)} coordinates")

        # broadcast the coordinates
        try:
            points = [numpy.asarray(coordinate, dtype=float) for coordinate in coordinates]
            points = numpy.broadcast_arrays(*points)
        except (TypeError, ValueError) as error:
            raise TableError(f"coordinates cannot be used: {error}") from None
        scalar = all(numpy.ndim(coordinate) == 0 for coordinate in coordinates)

        # find the interval and fraction along each axis
        lower = []
        fraction = []
        for number, (axis, point) in enumerate(zip(self._axes, points)):
            label = self._label(number)
            if numpy.isnan(point).any():
                raise TableError(f"{label}: coordinate is NaN")
            if not self._extrapolate:
                outside = (point < axis[0]) | (point > axis[-1])
                if outside.any():
                    value = point[outside].flat[0]
                    raise TableError(
                        f"{label}: {value!r} is outside {axis[0]!r} to {axis[-1]!r} "
                        "and the table does not extrapolate"
                    )
            elif numpy.isinf(point).any():
                raise TableError(f"{label}: coordinate is infinite")
            index = numpy.clip(numpy.searchsorted(axis, point, side="right") - 1, 0, axis.size - 2)
            lower.append(index)
            fraction.append((point - axis[index]) / (axis[index + 1] - axis[index]))

        # sum the corners of each cell
        result = numpy.zeros(points[0].shape)
        for corner in product((0, 1), repeat=self.ndim):
            weight = numpy.ones(points[0].shape)
            for step, part in zip(corner, fraction):
                weight = weight * (part if step else 1.0 - part)
            index = tuple(start + step for start, step in zip(lower, corner))
            result = result + weight * self._values[index]
        if scalar:
            return float(result)
        return result

    def _label(self, number: int) -> str:
        name = self._names[number] if number < len(self._names) else None
        return f"axis {number} ({name})" if name else f"axis {number}"
