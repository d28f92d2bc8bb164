import argparse
import math
import os

import numpy as np


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # usage errors on one line
    def error(self, message):
        raise SystemExit(f"{self.prog}: {message}")


def default_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR not set for {name}")
    return os.path.join(folder, name)


# ngspice wrdata with wr_singlescale and wr_vecnames; '#' lines skipped
def read_columns(path, names):
    try:
        with open(path) as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no header line")
    (_, header), rows = lines[0], lines[1:]
    for name in names:
        if header.count(name) != 1:
            state = "missing" if name not in header else "repeated"
            raise MeasureError(f"{path}: column {name} {state} in header {' '.join(header)}")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = []
    for number, fields in rows:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not {len(header)} finite numbers")
        table.append(values)
    table = np.array(table)
    return [table[:, header.index(name)] for name in names]
