#!/usr/bin/env python3
import bisect
import cmath
import math
import os
import sys

from settle import MeasurementError, read_table

POINTS_PER_PERIOD = 256
HARMONICS = range(2, 10)
# Harmonics up to the ninth need more than 18 samples a period in the record.
MIN_RECORD_POINTS_PER_PERIOD = 20


def last_periods(time, values, frequency, periods):
    """The last whole periods of the record, resampled uniformly."""
    period = 1.0 / frequency
    end = time[-1]
    start = end - periods * period
    if start < time[0] - 1e-6 * period:
        held = (end - time[0]) / period
        raise MeasurementError(f"record holds {held:.3g} periods, {periods} asked")
    inside = sum(1 for stamp in time if stamp >= start)
    if inside < MIN_RECORD_POINTS_PER_PERIOD * periods:
        raise MeasurementError(f"{inside} points in {periods} periods, too coarse")
    step = period / POINTS_PER_PERIOD
    samples = []
    for index in range(POINTS_PER_PERIOD * periods):
        stamp = start + index * step
        right = min(max(bisect.bisect_right(time, stamp), 1), len(time) - 1)
        fraction = (stamp - time[right - 1]) / (time[right] - time[right - 1])
        samples.append(values[right - 1] + fraction * (values[right] - values[right - 1]))
    return samples


def harmonic_power(samples, harmonic, periods):
    """Power of one harmonic in a record of whole periods."""
    # a window of whole periods puts the harmonic on bin harmonic * periods
    turn = -2j * math.pi * harmonic * periods / len(samples)
    return abs(sum(sample * cmath.exp(turn * index) for index, sample in enumerate(samples))) ** 2


def thd_dbc(time, values, frequency, periods):
    samples = last_periods(time, values, frequency, periods)
    fundamental = harmonic_power(samples, 1, periods)
    distortion = sum(harmonic_power(samples, harmonic, periods) for harmonic in HARMONICS)
    if fundamental == 0 or distortion == 0:
        raise MeasurementError("no fundamental or no harmonics, check the record")
    return 10.0 * math.log10(distortion / fundamental)


def main():
    if len(sys.argv) == 2 and sys.argv[1] == "thd":
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thd.dat")
        frequency, periods = 1e6, 4
    elif len(sys.argv) == 4:
        path = sys.argv[1]
        try:
            frequency, periods = float(sys.argv[2]), int(sys.argv[3])
        except ValueError as error:
            sys.exit(f"spectrum.py: {error}")
        if frequency <= 0 or periods < 1:
            sys.exit("spectrum.py: frequency and periods must be positive")
    else:
        sys.exit("usage: spectrum.py FILE FREQ_HZ PERIODS | spectrum.py thd")
    try:
        columns = read_table(path, ["time", "vd"])
        figure = thd_dbc(columns["time"], columns["vd"], frequency, periods)
    except MeasurementError as error:
        sys.exit(f"{path}: {error}")
    print(f"thd_dbc = {figure:.6g}")


if __name__ == "__main__":
    main()
