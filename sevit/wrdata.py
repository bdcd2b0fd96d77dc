import math
import os
import sys
from pathlib import Path


class CurveError(ValueError):
    pass


def read_columns(path, names, minimum):
    """Named columns of an ngspice wrdata file written with wr_vecnames, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not rows:
        raise CurveError(f"{path}: empty")

    header = [name.lower() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path}: the header names no {' and '.join(missing)} column")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise CurveError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {' '.join(row)!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise CurveError(f"{path}:{number}: not a finite number in {' '.join(row)!r}")
        values.append(numbers)
    if len(values) < minimum:
        raise CurveError(f"{path}: {len(values)} points, at least {minimum} are needed")
    return {name: [row[header.index(name)] for row in values] for name in names}


def post(program, figures, argv):
    """Run a bench's post-processing on the folder given, or on $SIGNOFF_DIR, and print its figures."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except CurveError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        shown = f"{value:.2f}" if name.endswith("_mv") else f"{value:.3f}" if name.endswith("_ua") else f"{value}"
        print(f"{name} = {shown}")
    return 0
