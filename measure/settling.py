#!/usr/bin/env python3
import sys

import numpy as np

from waveform import MeasureError, Parser, default_path, read_columns


def crossings(time, signal, level, falling=False):
    if falling:
        signal, level = -signal, -level
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_time(time, output, edge, fraction=0.5, edge_number=1, falling=False,
                  band=0.002, hold_fraction=0.2, hold_minimum=0.0, drift_fraction=0.5,
                  window=None):
    if not (0 < fraction < 1 and edge_number >= 1 and band > 0 and 0 < hold_fraction <= 1
            and hold_minimum >= 0 and drift_fraction > 0 and (window is None or window > 0)):
        raise MeasureError("an option is out of range")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time not increasing")
    # reference time
    level = edge.min() + fraction * (edge.max() - edge.min())
    edges = crossings(time, edge, level, falling) if edge.max() > edge.min() else []
    direction = "falling" if falling else "rising"
    if len(edges) < edge_number:
        raise MeasureError(f"{direction} edge {edge_number} missing, {len(edges)} found")
    start, end = edges[edge_number - 1], time[-1]
    if not start < end:
        raise MeasureError("edge at end of record")
    # window after the edge, before the next event
    if window is not None:
        if start + window > end:
            raise MeasureError(f"record ends {(end - start) * 1e6:g} us after the edge,"
                               f" before the {window * 1e6:g} us window")
        keep = time <= start + window
        time, output, end = time[keep], output[keep], time[keep][-1]
    # band around final value
    final = output[-1]
    if final == 0:
        raise MeasureError("final value zero, band undefined")
    half_band = band * abs(final)
    # last exit from band
    last_exit = start
    outside = np.flatnonzero(np.abs(output - final) > half_band)
    if len(outside):
        last = outside[-1]
        boundary = final + np.copysign(half_band, output[last] - final)
        share = (boundary - output[last]) / (output[last + 1] - output[last])
        last_exit = max(start, time[last] + share * (time[last + 1] - time[last]))
    # hold inside band
    hold = max(hold_fraction * (end - start), hold_minimum)
    if last_exit > end - hold:
        raise MeasureError(f"not settled: last exit at {last_exit * 1e6:g} us,"
                           f" hold from {(end - hold) * 1e6:g} us")
    # drift over hold
    after = time > end - hold
    hold_time = np.append(end - hold, time[after])
    hold_output = np.append(np.interp(end - hold, time, output), output[after])
    drift = abs(np.polyfit(hold_time - hold_time[0], hold_output, 1)[0]) * hold
    if drift > drift_fraction * half_band:
        raise MeasureError(f"not settled: drift {drift:g} over hold,"
                           f" limit {drift_fraction * half_band:g}")
    return last_exit - start


def main():
    parser = Parser(description="Settling time after an edge, in microseconds.")
    parser.add_argument("path", nargs="?", help="wrdata file (default $SIGNOFF_DIR/settling.dat)")
    parser.add_argument("--time", default="time", help="time column")
    parser.add_argument("--output", default="v(vref)", help="settling column")
    parser.add_argument("--edge", default="v(en)", help="edge column")
    parser.add_argument("--fraction", type=float, default=0.5,
                        help="edge level as a fraction of the edge column's swing")
    parser.add_argument("--edge-number", type=int, default=1, help="which edge, from 1")
    parser.add_argument("--falling", action="store_true", help="time from a falling edge")
    parser.add_argument("--band-percent", type=float, default=0.2,
                        help="band, percent of final value")
    parser.add_argument("--hold-fraction", type=float, default=0.2,
                        help="hold at end, fraction of time from edge to end")
    parser.add_argument("--hold-minimum-us", type=float, default=0.0, help="shortest hold, us")
    parser.add_argument("--drift-fraction", type=float, default=0.5,
                        help="largest drift over hold, fraction of half band")
    parser.add_argument("--window-us", type=float,
                        help="judge only this long after the edge; final value at its end")
    parser.add_argument("--name", default="t_settle_us", help="figure name")
    arguments = parser.parse_args()
    try:
        path = arguments.path or default_path("settling.dat")
        time, output, edge = read_columns(path, [arguments.time, arguments.output, arguments.edge])
        settle = settling_time(time, output, edge, arguments.fraction, arguments.edge_number,
                               arguments.falling, arguments.band_percent / 100,
                               arguments.hold_fraction, arguments.hold_minimum_us * 1e-6,
                               arguments.drift_fraction,
                               None if arguments.window_us is None else arguments.window_us * 1e-6)
    except MeasureError as error:
        sys.exit(f"settling: {error}")
    print(f"{arguments.name} = {settle * 1e6:.6g}")


if __name__ == "__main__":
    main()
