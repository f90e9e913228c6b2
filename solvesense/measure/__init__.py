"""Figures of the benches, from ngspice output."""


class MeasureError(ValueError):
    pass


def print_figures(figures):
    """A bench's figures as the `name = value` lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_columns(path, count):
    """Rows of `count` floats from an ngspice wrdata file; any other line is an error."""
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise MeasureError(f"{path}:{number}: expected {count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows
