#!/usr/bin/env python3
"""Bench measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


# A missing, empty or garbled table raises this, so the bench fails instead of passing.
class MeasureError(Exception):
    pass


def read_table(path, columns, least=2):
    """Read a wrdata table, keeping the given column indices."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) <= max(columns):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected more than {max(columns)}")
        rows.append([values[column] for column in columns])
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table.T


def settle_time(time, value, start, final, tolerance):
    """Time from start until value stays within tolerance (relative) of final.

    Returns None when the last sample is still outside the band.
    """
    if final == 0 or tolerance <= 0:
        raise MeasureError("settling needs a non-zero final value and a positive tolerance")
    if start < time[0] or start > time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    band = abs(final) * tolerance
    outside = np.abs(value - final) > band
    if outside[-1]:
        return None
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # Interpolate where the last excursion re-enters the band
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return max(crossing - start, 0.0)


def step_windows(time, value, step, window):
    """Level in the microsecond before step, and the samples within window after it."""
    before = (time >= step - 1e-6) & (time < step)
    during = (time >= step) & (time <= step + window)
    if not before.any() or not during.any():
        raise MeasureError("the run does not cover the step and its window")
    return float(np.mean(value[before])), value[during]


def undershoot(time, value, step, window):
    """Drop below the level just before step, within window after it, in volts."""
    level, during = step_windows(time, value, step, window)
    return level - float(np.min(during))


def overshoot(time, value, step, window):
    """Rise above the level just before step, within window after it, in volts."""
    level, during = step_windows(time, value, step, window)
    return float(np.max(during)) - level


def release_peak(time, value, release):
    """Rise above the final level (the last microsecond of the run) after release, in volts."""
    if release < time[0] or time[-1] - 1e-6 <= release:
        raise MeasureError(f"release at {release:g} s leaves no settled end in the run ({time[0]:g} to {time[-1]:g} s)")
    final = time >= time[-1] - 1e-6
    after = time >= release
    return float(np.max(value[after]) - np.mean(value[final]))


def peak_above(time, value, start, final):
    """Highest value after start, above a final value taken from elsewhere, in volts (0 if never above)."""
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return max(float(np.max(value[time >= start])) - final, 0.0)


def lowest(time, value, first, last):
    """Lowest value between two instants, in volts."""
    if first < time[0] or last > time[-1] or last <= first:
        raise MeasureError(f"the window {first:g} to {last:g} s does not lie inside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.min(value[(time >= first) & (time <= last)]))


def phase_margin(frequency, gain):
    """Phase margin and unity-gain frequency of a loop gain given as complex values.

    The loop gain must be positive real at the lowest frequency, as -v(fb)/v(fbx)
    of a loop broken at the amplifier's input is.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, not near 0 deg, so its sign is wrong")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1")
    index = below[0]
    decibels = 20 * np.log10(magnitude)
    share = decibels[index - 1] / (decibels[index - 1] - decibels[index])
    logf = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + crossing_phase, 10 ** logf


def drift_ppm(temperature, value):
    """Box-method drift in ppm/C."""
    span = np.max(temperature) - np.min(temperature)
    if span <= 0:
        raise MeasureError("the sweep covers no temperature range")
    return float((np.max(value) - np.min(value)) / (np.mean(value) * span) * 1e6)


def rejection_db(frequency, ratio, at):
    """Supply rejection in dB at one frequency, from the complex output-to-supply ratio."""
    if at < frequency[0] or at > frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    magnitude = np.interp(np.log10(at), np.log10(frequency), np.abs(ratio))
    if magnitude <= 0:
        raise MeasureError("the output does not respond to the supply")
    return float(-20 * np.log10(magnitude))


def read_final(path, low, high):
    """The last value of a table, such as a DC solution, which must lie in an absolute window."""
    _, final = read_table(path, [0, 1], least=1)
    if not low <= final[-1] <= high:
        raise MeasureError(f"{path}: the last value is {final[-1]:.4f}, outside {low} to {high}")
    return float(final[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    verbs = parser.add_subparsers(dest="verb", required=True)

    settle = verbs.add_parser("settle", help="settling time in us")
    settle.add_argument("table")
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--final-table", required=True)
    settle.add_argument("--window", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    settle.add_argument("--tolerance", type=float, required=True)
    settle.add_argument("--require", nargs=3, action="append", default=[], metavar=("TABLE", "LOW", "HIGH"),
                        help="another DC value that must lie in its window")
    settle.add_argument("--name", required=True)

    drop = verbs.add_parser("undershoot", help="undershoot in mV")
    drop.add_argument("table")
    drop.add_argument("--step", type=float, required=True)
    drop.add_argument("--window", type=float, required=True)
    drop.add_argument("--require", nargs=3, action="append", default=[], metavar=("TABLE", "LOW", "HIGH"),
                      help="a DC value or flag that must lie in its window")
    drop.add_argument("--name", required=True)

    rise = verbs.add_parser("overshoot", help="overshoot in mV")
    rise.add_argument("table")
    rise.add_argument("--step", type=float, required=True)
    rise.add_argument("--window", type=float, required=True)
    rise.add_argument("--name", required=True)

    release = verbs.add_parser("release", help="overshoot after a load release in mV")
    release.add_argument("table")
    release.add_argument("--release", type=float, required=True)
    release.add_argument("--name", required=True)

    peak = verbs.add_parser("peak", help="highest value above a DC final value in mV")
    peak.add_argument("table")
    peak.add_argument("--start", type=float, required=True)
    peak.add_argument("--final-table", required=True)
    peak.add_argument("--window", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    peak.add_argument("--require", nargs=3, action="append", default=[], metavar=("TABLE", "LOW", "HIGH"),
                      help="a DC value or flag that must lie in its window")
    peak.add_argument("--name", required=True)

    floor = verbs.add_parser("lowest", help="lowest value in a window in V")
    floor.add_argument("table")
    floor.add_argument("--from", dest="first", type=float, required=True)
    floor.add_argument("--to", dest="last", type=float, required=True)
    floor.add_argument("--require", nargs=3, action="append", default=[], metavar=("TABLE", "LOW", "HIGH"),
                       help="a DC value or flag that must lie in its window")
    floor.add_argument("--name", required=True)

    loop = verbs.add_parser("loop", help="phase margin and unity-gain frequency")
    loop.add_argument("table")

    supply = verbs.add_parser("rejection", help="supply rejection in dB")
    supply.add_argument("table")
    supply.add_argument("--at", type=float, required=True)
    supply.add_argument("--name", required=True)

    sweep = verbs.add_parser("drift", help="box-method drift in ppm/C")
    sweep.add_argument("table")

    arguments = parser.parse_args(argv)
    try:
        for table, low, high in getattr(arguments, "require", []):
            read_final(table, float(low), float(high))
        if arguments.verb == "settle":
            time, value = read_table(arguments.table, [0, 1])
            final = read_final(arguments.final_table, *arguments.window)
            seconds = settle_time(time, value, arguments.start, final, arguments.tolerance)
            if seconds is None:
                print(f"note: {arguments.name} never settled within {arguments.tolerance:.1%} of {final:.4f} V")
                seconds = time[-1] - arguments.start + 1e-3
            print(f"{arguments.name} = {seconds * 1e6:.4f}")
        elif arguments.verb == "undershoot":
            time, value = read_table(arguments.table, [0, 1])
            print(f"{arguments.name} = {undershoot(time, value, arguments.step, arguments.window) * 1e3:.3f}")
        elif arguments.verb == "overshoot":
            time, value = read_table(arguments.table, [0, 1])
            print(f"{arguments.name} = {overshoot(time, value, arguments.step, arguments.window) * 1e3:.3f}")
        elif arguments.verb == "release":
            time, value = read_table(arguments.table, [0, 1])
            print(f"{arguments.name} = {release_peak(time, value, arguments.release) * 1e3:.3f}")
        elif arguments.verb == "peak":
            time, value = read_table(arguments.table, [0, 1])
            final = read_final(arguments.final_table, *arguments.window)
            print(f"{arguments.name} = {peak_above(time, value, arguments.start, final) * 1e3:.3f}")
        elif arguments.verb == "lowest":
            time, value = read_table(arguments.table, [0, 1])
            print(f"{arguments.name} = {lowest(time, value, arguments.first, arguments.last):.5f}")
        elif arguments.verb == "loop":
            frequency, real, imaginary = read_table(arguments.table, [0, 1, 2])
            margin, crossing = phase_margin(frequency, real + 1j * imaginary)
            print(f"pm_deg = {margin:.2f}")
            print(f"ugf_hz = {crossing:.5g}")
        elif arguments.verb == "rejection":
            frequency, real, imaginary = read_table(arguments.table, [0, 1, 2])
            print(f"{arguments.name} = {rejection_db(frequency, real + 1j * imaginary, arguments.at):.2f}")
        elif arguments.verb == "drift":
            temperature, value = read_table(arguments.table, [0, 1])
            print(f"drift_ppm = {drift_ppm(temperature, value):.2f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
