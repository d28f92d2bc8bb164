#!/usr/bin/env python3
import sys

import numpy as np

from waveform import MeasureError, Parser, default_path, read_columns

# sweep end tolerance, C
REACH = 0.5
# written rounding of sweep points, C
ROUNDING = 1e-6


def box_tc(temperature, vref, low=-40.0, high=125.0):
    if not low < high:
        raise MeasureError(f"range {low:g} .. {high:g} C is empty")
    step = np.diff(temperature)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("temperature sweep not monotonic")
    # rows inside range
    inside = (temperature >= low - ROUNDING) & (temperature <= high + ROUNDING)
    temperature, vref = temperature[inside], vref[inside]
    if len(temperature) < 3:
        raise MeasureError(f"{len(temperature)} points within {low:g} .. {high:g} C")
    if temperature.min() > low + REACH or temperature.max() < high - REACH:
        raise MeasureError(f"sweep {temperature.min():g} .. {temperature.max():g} C"
                           f" does not cover {low:g} .. {high:g} C")
    mean = vref.mean()
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} not positive")
    # box method, ppm/C
    return (vref.max() - vref.min()) / (mean * (high - low)) * 1e6


def main():
    parser = Parser(description="Box-method temperature coefficient in ppm/C.")
    parser.add_argument("path", nargs="?", help="wrdata file (default $SIGNOFF_DIR/tempco.dat)")
    parser.add_argument("--temperature", default="temp-sweep", help="temperature column")
    parser.add_argument("--output", default="v(vref)", help="reference column")
    parser.add_argument("--low", type=float, default=-40.0, help="range start, C")
    parser.add_argument("--high", type=float, default=125.0, help="range end, C")
    parser.add_argument("--name", default="tc_ppm", help="figure name")
    arguments = parser.parse_args()
    try:
        path = arguments.path or default_path("tempco.dat")
        temperature, vref = read_columns(path, [arguments.temperature, arguments.output])
        tc = box_tc(temperature, vref, arguments.low, arguments.high)
    except MeasureError as error:
        sys.exit(f"box_tc: {error}")
    print(f"{arguments.name} = {tc:.6g}")


if __name__ == "__main__":
    main()
