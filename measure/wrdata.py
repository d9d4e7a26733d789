"""Reader for ngspice wrdata files"""
import math


class MeasureError(Exception):
    """A bench output that cannot be measured."""


def read_columns(path, count):
    """Return `count` (x, y) column pairs from an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: expected {2 * count} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows ({len(rows)})")
    return [([row[2 * i] for row in rows], [row[2 * i + 1] for row in rows]) for i in range(count)]
