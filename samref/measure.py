"""Figures taken from simulated curves, and the reader of ngspice's wrdata files."""

import math


def box_tc_ppm(temps, values):
    """Box-method TC: (max - min) / (value at 27 C x temperature span), in ppm/C."""
    if len(temps) != len(values) or len(temps) < 2:
        raise ValueError("box TC needs matching temperature and value lists of two points or more")
    for number in list(temps) + list(values):
        if not math.isfinite(number):
            raise ValueError(f"box TC got a value that is not a number: {number}")
    span = max(temps) - min(temps)
    if span <= 0:
        raise ValueError("box TC needs more than one temperature")
    reference = interpolate(temps, values, 27.0)
    if reference <= 0:
        raise ValueError("box TC needs a positive value at 27 C")
    return (max(values) - min(values)) / (reference * span) * 1e6


def interpolate(xs, ys, x):
    """Linear interpolation on a rising grid; x must lie inside it."""
    points = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} lies outside {points[0][0]} to {points[-1][0]}")


def read_columns(path, vectors, complex_values=False):
    """Vectors of an ngspice wrdata file: the scale, then one list a vector."""
    width = 3 if complex_values else 2
    scale, columns = [], [[] for _ in range(vectors)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width * vectors:
                raise ValueError(f"{path}:{number}: expected {width * vectors} columns, got {len(fields)}")
            values = [float(field) for field in fields]
            for number_of_value in values:
                if not math.isfinite(number_of_value):
                    raise ValueError(f"{path}:{number}: value is not a number")
            scale.append(values[0])
            for index in range(vectors):
                chunk = values[index * width:(index + 1) * width]
                columns[index].append(complex(chunk[1], chunk[2]) if complex_values else chunk[1])
    if len(scale) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return scale, columns
