import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    A complex vector is written as two columns under one name, and is read back as one complex column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        if index and names[index - 1] == name:
            columns[name] = columns[name] + 1j * rows[:, index]
        elif name in columns:
            raise MeasureError(f"{path} names {name} twice")
        else:
            columns[name] = rows[:, index]
    return columns


def tone_phasor(time, value, frequency, start, stop):
    """Complex peak amplitude of one tone over [start, stop], by a trapezoidal Fourier integral on the simulator's own steps.

    A cos(2 pi f t + phi) gives A exp(j phi). The window must hold whole periods of every tone that matters,
    so that the others fall on nulls.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if not (frequency > 0 and stop > start):
        raise MeasureError(f"no window: {frequency} Hz from {start} to {stop} s")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    steps = np.diff(grid)
    if steps.max() * frequency > 1 / 8:
        raise MeasureError(f"a step of {steps.max():g} s is too long for {frequency:g} Hz")

    phasor = samples * np.exp(-2j * math.pi * frequency * grid)
    integral = np.sum((phasor[1:] + phasor[:-1]) * steps / 2)
    return complex(2 * integral / (stop - start))


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone over [start, stop]; see tone_phasor."""
    return abs(tone_phasor(time, value, frequency, start, stop))


def window_means(time, value, windows):
    """Mean of the waveform over each (start, stop) window, by the trapezoidal rule on the simulator's own steps."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform is garbled or not finite")
    means = []
    for start, stop in windows:
        if not (stop > start and time[0] <= start + 1e-15 and time[-1] >= stop - 1e-15):
            raise MeasureError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        samples = np.interp(grid, time, value)
        means.append(float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start)))
    return np.array(means)


def window_phasors(time, value, frequency, windows):
    """Phasor of one tone over each (start, stop) window; each window must hold whole periods of it."""
    return np.array([tone_phasor(time, value, frequency, start, stop) for start, stop in windows])


def db20(ratio):
    if not ratio > 0:
        raise MeasureError(f"no gain from a ratio of {ratio}")
    return 20 * math.log10(ratio)


BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(output_noise, source_noise, temperature_c):
    """Noise figure from the output noise power and the part of it that comes from the source resistors.

    Both are densities at the output, taken at the simulation's temperature, where the source resistors make
    4kTR with T of the run. The figure is referred to a source at T0 = 290 K.
    """
    values = (output_noise, source_noise, temperature_c)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"noise values not finite: {values}")
    kelvin = temperature_c + 273.15
    if not (0 < source_noise <= output_noise and kelvin > 0):
        raise MeasureError(f"source noise {source_noise:g} against output noise {output_noise:g} at {kelvin:g} K")
    factor = 1 + (output_noise - source_noise) * kelvin / (source_noise * T0)
    return 10 * math.log10(factor)
