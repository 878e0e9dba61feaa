"""Waveform measurements shared by the post scripts of the transient benches."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    # ngspice prints time to 10 digits, so steps near a clock edge can share a stamp; the last row stands
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time falls after {time[:-1][step < 0][0]:g} s")
    keep = np.append(step > 0, True)
    data = data[keep]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    time = data[:, 0]
    columns = {"time": time}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    return columns


def window(time, values, start, stop, points_per_second=2e6):
    """The signal resampled on a uniform grid over [start, stop), which must lie inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is outside the record ({time[0]:g} s to {time[-1]:g} s)")
    count = max(int(round((stop - start) * points_per_second)), 64)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, stop):
    """Complex amplitude at one frequency, over a window that must hold whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{frequency:g} Hz does not fit whole periods in {stop - start:g} s")
    grid, resampled = window(time, values, start, stop)
    return 2 * np.mean(resampled * np.exp(-2j * math.pi * frequency * grid))


def lowpass_f0_q(frequency_one, response_one, frequency_two, response_two):
    """Natural frequency and Q of a second-order low-pass from its response at two frequencies.

    1/H = (1 - (f/f0)^2)/K + j f/(f0 Q K), so the real part is a line in f^2 and the DC gain K drops out.
    """
    if frequency_one == frequency_two:
        raise MeasureError("the two tones must differ")
    inverse_one, inverse_two = 1 / response_one, 1 / response_two
    slope = (inverse_two.real - inverse_one.real) / (frequency_two ** 2 - frequency_one ** 2)
    intercept = inverse_one.real - slope * frequency_one ** 2
    if slope >= 0 or intercept <= 0:
        raise MeasureError("the response is not that of a second-order low-pass")
    f0 = math.sqrt(-intercept / slope)
    quality = [intercept * frequency / (f0 * inverse.imag) for frequency, inverse in
               ((frequency_one, inverse_one), (frequency_two, inverse_two))]
    if min(quality) <= 0:
        raise MeasureError("the phase of the response has the wrong sign for a low-pass")
    return f0, sum(quality) / 2


def tone_f0_q(time, vin, vout, start, stop, tones=(4000.0, 6000.0)):
    """f0 and Q of a second-order low-pass from two test tones present together at its input and output."""
    responses = [phasor(time, vout, tone, start, stop) / phasor(time, vin, tone, start, stop) for tone in tones]
    return lowpass_f0_q(tones[0], responses[0], tones[1], responses[1])


def harmonic_dbc(time, values, fundamental, harmonic, start, stop):
    """Level of one harmonic against the fundamental, in dBc."""
    first = abs(phasor(time, values, fundamental, start, stop))
    other = abs(phasor(time, values, fundamental * harmonic, start, stop))
    if first == 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(other, 1e-30) / first)


def overshoot_pct(time, values, start, settled_from, settled_to):
    """Largest excursion past the settled value, as a share of the step from the value at start."""
    begin = np.interp(start, time, values)
    _, tail = window(time, values, settled_from, settled_to)
    final = float(np.mean(tail))
    step = final - begin
    if abs(step) < 1e-6:
        raise MeasureError("the signal made no step")
    inside = (time >= start) & (time <= settled_to)
    beyond = (values[inside] - final) * math.copysign(1, step)
    return max(0.0, float(np.max(beyond))) / abs(step) * 100


def settling_time(time, values, start, settled_from, settled_to, band):
    """Time from start after which the signal stays within band (absolute) of its settled value."""
    _, tail = window(time, values, settled_from, settled_to)
    final = float(np.mean(tail))
    inside = (time >= start) & (time <= settled_to)
    outside = np.nonzero(np.abs(values[inside] - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= np.count_nonzero(inside):
        raise MeasureError("the signal does not settle within the record")
    return float(time[inside][last + 1] - start)


def edge(time, values, rising):
    """First time the signal crosses the middle of its range, upward if rising, else downward."""
    if np.max(values) - np.min(values) <= 0:
        raise MeasureError("the signal never moves")
    middle = (np.max(values) + np.min(values)) / 2
    above = values > middle
    crossings = np.nonzero((above[:-1] != above[1:]) & (above[1:] == rising))[0]
    if len(crossings) == 0:
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'}")
    index = crossings[0]
    fraction = (middle - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def rising_edge(time, values):
    return edge(time, values, True)


def falling_edge(time, values):
    return edge(time, values, False)


def excursion(time, values, reference, start, stop):
    """Largest distance from reference over [start, stop], on the record's own samples, which a resampling grid could step over."""
    window(time, values, start, stop)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return float(np.max(np.abs(np.concatenate([values[inside], ends]) - reference)))


def peak_to_peak(time, values, start, stop):
    _, resampled = window(time, values, start, stop)
    return float(np.ptp(resampled))


def report(figures):
    """Print figures as the sign-off tool reads them: one 'name = number' a line."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure() on $SIGNOFF_DIR, and fail loudly on any problem."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        report(measure(folder))
    except MeasureError as error:
        print(f"error: {error}")
        sys.exit(1)
