"""Modulator measurements"""

import math
import pathlib
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    """An input that a measurement cannot use."""


class WrData(NamedTuple):
    time: np.ndarray
    values: np.ndarray
    names: list


class Waveform(NamedTuple):
    time: np.ndarray
    values: np.ndarray


def finite_array(values, name, ndim=1, minimum=1):
    """Return values as a float array, or raise on a missing or garbled one."""
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != ndim:
        raise MeasurementError(f"{name} has {array.ndim} dimensions, expected {ndim}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, expected at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def time_axis(time, name="time"):
    time = finite_array(time, name, minimum=2)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name} runs backwards")
    if time[-1] <= time[0]:
        raise MeasurementError(f"{name} spans no time")
    return time


def waveform(pair, name):
    """Split a (time, values) pair and check that both match."""
    try:
        time, values = pair
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} must be a (time, values) pair") from error
    time = time_axis(time, f"{name} time")
    values = finite_array(values, f"{name} values")
    if values.shape != time.shape:
        raise MeasurementError(f"{name} has {values.size} values on {time.size} time points")
    return Waveform(time, values)


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def bitstream(bits, name="bits"):
    bits = finite_array(bits, name)
    if not np.all(np.abs(bits) == 1):
        raise MeasurementError(f"{name} must hold only +1 and -1")
    return bits


# ngspice wrdata files

def read_wrdata(path, vectors=None, single_scale=False):
    """Read an ngspice wrdata file into its time axis and one row per vector.

    By default every vector comes with its own time column (time, value,
    time, value, ...), and those columns must agree. With `set
    wr_singlescale` there is one time column, so pass single_scale=True.
    A header line from `set wr_vecnames` is used for the names.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Split off the name header
    # A first row that mixes numbers and words is garbled data, not a header.
    names = []
    numeric = [is_number(token) for token in lines[0]]
    if not any(numeric):
        header = lines.pop(0)
        names = header[1:] if single_scale else header[1::2]
    elif not all(numeric):
        raise MeasurementError(f"{path}: garbled first row")
    if not lines:
        raise MeasurementError(f"{path}: no data rows")

    # Parse the numbers
    width = len(lines[0])
    if any(len(row) != width for row in lines):
        raise MeasurementError(f"{path}: rows of unequal length")
    try:
        table = np.array([[float(token) for token in row] for row in lines])
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite values")

    # Separate time from the vectors
    if single_scale:
        if width < 2:
            raise MeasurementError(f"{path}: no vector columns")
        time, values = table[:, 0], table[:, 1:].T
    else:
        if width < 2 or width % 2:
            raise MeasurementError(f"{path}: {width} columns, expected time and value pairs")
        scales = table[:, 0::2]
        time, values = scales[:, 0], table[:, 1::2].T
        if np.any(scales != time[:, None]):
            raise MeasurementError(f"{path}: the time columns disagree")
    time = time_axis(time, f"{path} time")

    if names and len(names) != values.shape[0]:
        raise MeasurementError(f"{path}: {len(names)} names for {values.shape[0]} vectors")
    if vectors is not None and values.shape[0] != vectors:
        raise MeasurementError(f"{path}: {values.shape[0]} vectors, expected {vectors}")
    return WrData(time, values, names)


def read_named(path, names, single_scale=False):
    """Read a wrdata file with a name header and return its time and the named vectors."""
    data = read_wrdata(path, single_scale=single_scale)
    if not data.names:
        raise MeasurementError(f"{path}: no name header (set wr_vecnames)")
    found = [name.lower() for name in data.names]
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {', '.join(missing)}")
    return data.time, {name: data.values[found.index(name.lower())] for name in names}


def sample_bits(time, voltage, instants, threshold, margin=0.0):
    """Read a logic waveform as +1 and -1 at the given instants.

    A sample within `margin` of the threshold is undecided and raises.
    """
    time = time_axis(time)
    voltage = finite_array(voltage, "voltage")
    instants = finite_array(instants, "instants")
    if voltage.shape != time.shape:
        raise MeasurementError(f"voltage has {voltage.size} values on {time.size} time points")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("sampling instants lie outside the waveform")
    samples = np.interp(instants, time, voltage)
    undecided = np.abs(samples - threshold) <= margin
    if np.any(undecided):
        first = instants[np.argmax(undecided)]
        raise MeasurementError(f"{int(undecided.sum())} undecided bits, the first at {first:.4g} s")
    return np.where(samples > threshold, 1.0, -1.0)


# Tone and SNDR

def tone_error_db(bits, bin=102, points=400, full_scale_amplitude=0.5):
    """Amplitude of DFT bin `bin` of exactly `points` bits against the expected amplitude, in dB."""
    bits = bitstream(bits)
    if bits.size != points:
        raise MeasurementError(f"bits has {bits.size} values, expected exactly {points}")
    if not 0 < bin < points / 2:
        raise MeasurementError(f"bin {bin} is outside 1 .. {points // 2 - 1}")
    if not full_scale_amplitude > 0:
        raise MeasurementError("full-scale amplitude must be positive")

    # Take the single-sided amplitude of the bin
    n = np.arange(points)
    amplitude = 2 * abs(np.sum(bits * np.exp(-2j * np.pi * bin * n / points))) / points
    if amplitude < 1e-9:
        raise MeasurementError(f"no tone at bin {bin}")
    return 20 * math.log10(amplitude / full_scale_amplitude)


def sndr_db(bits, tone_frequency, fs, band):
    """SNDR of a record around a tone of known frequency, over `band` = (f_lo, f_hi).

    A sine and a DC term are fitted by least squares and subtracted. The
    residual is Hann windowed and its power is summed over every FFT bin in
    the band, tone bins included. Signal power is the fitted amplitude
    squared over 2.
    """
    record = finite_array(bits, "record", minimum=64)
    try:
        f_lo, f_hi = (float(edge) for edge in band)
    except (TypeError, ValueError) as error:
        raise MeasurementError("band must be a pair of frequencies") from error
    for value, name in ((tone_frequency, "tone frequency"), (fs, "fs"), (f_lo, "band low edge"), (f_hi, "band high edge")):
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} must be finite and not negative")
    if not 0 < f_lo < f_hi < fs / 2:
        raise MeasurementError(f"band {f_lo:g} to {f_hi:g} Hz does not fit below fs/2")
    if not 0 < tone_frequency < fs / 2:
        raise MeasurementError(f"tone at {tone_frequency:g} Hz is not between DC and fs/2")
    size = record.size
    if (f_hi - f_lo) * size / fs < 4:
        raise MeasurementError(f"{size} points give fewer than 4 bins in the band")

    # Fit and remove the tone
    # Weight the squared error by the Hann window, so that the fit sees other
    # components through Hann leakage. An unweighted fit picks up strong
    # out-of-band noise through the rectangular window's sidelobes and reads
    # short records low and scattered. Components two or more bins from the
    # tone stay out of the fit and are counted as noise.
    window = np.hanning(size + 1)[:size]
    root = np.sqrt(window)
    n = np.arange(size)
    phase = 2 * np.pi * tone_frequency / fs * n
    model = np.column_stack([np.cos(phase), np.sin(phase), np.ones(size)])
    weights, _, rank, _ = np.linalg.lstsq(model * root[:, None], record * root, rcond=None)
    if rank < 3:
        raise MeasurementError("the tone fit is singular")
    residual = record - model @ weights

    # Treat power at rounding level as none, so a stuck record cannot pass
    floor = 1e-24 * np.mean(record ** 2)
    if floor == 0:
        raise MeasurementError("record is all zero")
    signal_power = (weights[0] ** 2 + weights[1] ** 2) / 2
    if signal_power <= floor:
        raise MeasurementError("no tone in the record")

    # Window the residual
    spectrum = np.abs(np.fft.rfft(residual * window)) ** 2

    # Sum the band, each bin scaled to single-sided power
    # Bins that fall on a band edge count half, so that a flat spectrum integrates
    # to exactly its density times the band width.
    frequency = np.arange(spectrum.size) * fs / size
    tolerance = 1e-9 * fs / size
    weight = ((frequency > f_lo + tolerance) & (frequency < f_hi - tolerance)).astype(float)
    weight[np.abs(frequency - f_lo) <= tolerance] = 0.5
    weight[np.abs(frequency - f_hi) <= tolerance] = 0.5
    noise_power = 2 * np.sum(weight * spectrum) / (size * np.sum(window ** 2))
    if noise_power <= floor:
        raise MeasurementError("no residual power in the band")
    return 10 * math.log10(signal_power / noise_power)


# RMS DAC current

def rms(time, values, start=None, stop=None):
    """RMS of a piecewise-linear waveform between start and stop.

    Each segment's square is integrated exactly, so non-uniform time points
    and vertical steps (a repeated time point) are handled.
    """
    time, values = waveform((time, values), "waveform")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside {time[0]:.4g} to {time[-1]:.4g} s")

    # Clip to the window
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    # Take the level after a step at start and before a step at stop
    if np.any(time == start):
        levels[0] = values[np.nonzero(time == start)[0][-1]]
    if np.any(time == stop):
        levels[-1] = values[np.nonzero(time == stop)[0][0]]

    # Integrate the square of each linear segment
    first, second = levels[:-1], levels[1:]
    energy = np.sum(np.diff(points) * (first ** 2 + first * second + second ** 2) / 3)
    return math.sqrt(energy / (stop - start))


def nrz_reference(bits, tap_current, period, start_time=0.0, taps=4):
    """Current that the sum of the tap magnitudes would carry with the undelayed bit.

    Bit n holds taps * tap_current * bits[n] from start_time + n * period for
    one period. Each edge is a vertical step (two points at one time).
    """
    bits = bitstream(bits)
    for value, name in ((tap_current, "tap current"), (period, "period"), (start_time, "start time")):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} must be finite")
    if not tap_current > 0 or not period > 0:
        raise MeasurementError("tap current and period must be positive")
    edges = start_time + period * np.arange(bits.size + 1)
    time = np.repeat(edges, 2)[1:-1]
    values = np.repeat(taps * tap_current * bits, 2)
    return Waveform(time, values)


def dac_rms_ratio(measured_current, bit_current_reference, start=None, stop=None):
    """RMS of the measured F DAC current over the RMS of the reference current.

    Each argument is a (time, values) pair on its own time axis. The window
    defaults to the span that both cover.
    """
    measured = waveform(measured_current, "measured current")
    reference = waveform(bit_current_reference, "reference current")
    start = max(measured.time[0], reference.time[0]) if start is None else start
    stop = min(measured.time[-1], reference.time[-1]) if stop is None else stop
    if not start < stop:
        raise MeasurementError("the two currents share no time span")
    reference_rms = rms(*reference, start, stop)
    if reference_rms == 0:
        raise MeasurementError("reference current is zero")
    return rms(*measured, start, stop) / reference_rms


# Power

def power_mw(time, currents_by_source, voltages_by_source, start=None, stop=None):
    """Average power delivered by every listed source over the transient, in mW.

    Currents are as ngspice reports i(vname): positive from the + terminal
    through the source to the - terminal. A source that delivers power
    therefore shows a negative current, and its power is -V * I. Voltages
    are across each source (+ minus -), either constant or one value per
    time point. A source that absorbs power (such as a low reference that
    sinks current) subtracts from the total.
    """
    time = time_axis(time)
    if not currents_by_source:
        raise MeasurementError("no source currents")
    if set(currents_by_source) != set(voltages_by_source):
        raise MeasurementError(
            f"currents for {sorted(currents_by_source)} but voltages for {sorted(voltages_by_source)}"
        )
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the transient")

    # Sum the delivered power at each time point
    delivered = np.zeros(time.size)
    for source, current in currents_by_source.items():
        current = finite_array(current, f"current of {source}")
        if current.shape != time.shape:
            raise MeasurementError(f"current of {source} has {current.size} values on {time.size} time points")
        voltage = np.asarray(voltages_by_source[source], dtype=float)
        if voltage.ndim == 0:
            voltage = np.full(time.size, float(voltage))
        voltage = finite_array(voltage, f"voltage of {source}")
        if voltage.shape != time.shape:
            raise MeasurementError(f"voltage of {source} has {voltage.size} values on {time.size} time points")
        delivered -= voltage * current

    # Average over the window by the trapezoid rule
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, delivered)], delivered[inside], [np.interp(stop, time, delivered)]])
    return 1e3 * np.trapezoid(levels, points) / (stop - start)


# Worst case

def worst(values, limit_kind):
    """Pick the worst of named values against a limit of the given kind.

    limit_kind is "max" (an upper limit, so the largest is worst), "min"
    (the smallest is worst) or "abs" (a limit on both sides of zero, so the
    largest magnitude is worst). Returns the name and the value.
    """
    if not isinstance(values, dict):
        try:
            values = dict(enumerate(values))
        except TypeError as error:
            raise MeasurementError("values must be a mapping or a sequence") from error
    if not values:
        raise MeasurementError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasurementError(f"value {name!r} is not a finite number")
    keys = {"max": lambda item: item[1], "min": lambda item: -item[1], "abs": lambda item: abs(item[1])}
    if limit_kind not in keys:
        raise MeasurementError(f"unknown limit kind {limit_kind!r}")
    return max(values.items(), key=keys[limit_kind])
