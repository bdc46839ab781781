"""Measurements on the waveforms that the ngspice benches write."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, count, least=2):
    """Rows of `count` numbers from a wrdata file, as columns; at least `least` rows."""
    rows = []
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: can't be read ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {least}")
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data


def phase_margin(freq, loop):
    """Crossover frequency and phase margin of a return ratio T (positive real at low frequency)."""
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, below 1 from the start")
    if abs(np.angle(loop[0], deg=True)) > 45:
        raise MeasureError(f"loop phase is {np.angle(loop[0], deg=True):.1f} deg at {freq[0]:.3g} Hz: not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    phase = np.unwrap(np.angle(loop))
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_fc = math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))
    phase_fc = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return math.exp(log_fc), 180 + math.degrees(phase_fc)


def double_injection(voltage_ratio, current_ratio):
    """Return ratio from a voltage and a current injection at one break (Tian's method).

    voltage_ratio is -v(driver side)/v(load side) with a series source, and
    current_ratio is i(into the driver)/i(into the load) with a shunt source.
    """
    tv = np.asarray(voltage_ratio, complex)
    ti = np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def step_overshoot(time, value, start, stop):
    """Overshoot of a step response past its final value, in percent of the step."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    before = value[time <= start]
    after = value[(time > start) & (time <= stop)]
    if not before.size or after.size < 10:
        raise MeasureError(f"no step between {start:.4g} and {stop:.4g} s")
    initial = before[-1]
    final = after[-1]
    step = final - initial
    if step == 0:
        raise MeasureError("the step has no height")
    return max(0.0, 100 * np.max((after - final) / step))


def uniform(time, value, start, stop, points):
    """The waveform resampled on `points` equal steps over [start, stop)."""
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, np.asarray(value, float))


def tone(time, value, freq, start, stop, points=4096):
    """Peak amplitude of the component at `freq`, over a window of whole periods."""
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{stop - start:.4g} s is not a whole number of periods of {freq:.4g} Hz")
    grid, samples = uniform(time, value, start, stop, points)
    phasor = np.exp(-2j * math.pi * freq * grid)
    return 2 * abs(np.mean(samples * phasor))


def im3_dbc(time, value, low, high, start, stop, points=8192):
    """Worst third-order product (2 low - high, 2 high - low) against the mean tone amplitude."""
    tones = [tone(time, value, f, start, stop, points) for f in (low, high)]
    products = [tone(time, value, f, start, stop, points) for f in (2 * low - high, 2 * high - low)]
    reference = sum(tones) / 2
    if reference <= 0:
        raise MeasureError("no tone in the window")
    return 20 * math.log10(max(max(products), 1e-30) / reference), tones, products


def settle_time(time, value, final, tolerance, start, stop):
    """Time from `start` until `value` stays within `tolerance` (relative) of `final`, judged up to `stop`."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if final == 0:
        raise MeasureError("a final value of zero has no relative band")
    return back_within(time, value - final, tolerance * abs(final), start, stop)


def back_within(time, error, band, start, stop):
    """Time from `start` until |error| stays within `band`, judged up to `stop`."""
    time = np.asarray(time, float)
    error = np.asarray(error, float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    outside = np.abs(error[inside]) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[inside][last] - start


def rise_time(time, value, level, start):
    """First time after `start` at which `value` rises through `level`, measured from `start`."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    after = np.nonzero((time >= start) & (value > level))[0]
    if not after.size:
        raise MeasureError(f"never rises through {level:.4g} after {start:.4g} s")
    k = after[0]
    if k == 0 or time[k - 1] < start:
        return time[k] - start
    fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1]) - start


def fall_time(time, value, level, start):
    """First time after `start` at which `value` falls through `level`, measured from `start`."""
    return rise_time(time, -np.asarray(value, float), -level, start)


def mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)
