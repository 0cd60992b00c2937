"""Measurement tests"""

import math

import numpy as np
import pytest

from bunif import measure
from bunif.measure import MeasurementError
from conftest import CASES

FS = 32e6
TONE = FS / 4 + 160e3
BAND = (FS / 4 - 250e3, FS / 4 + 250e3)
PERIOD = 1 / FS


def square_at_bin_102():
    """A +-1 square wave at bin 102 of 400 and its exact fundamental amplitude.

    Bit n is s[51 n mod 200] for a square wave s of period 200. Because 51 and
    200 are coprime this only permutes s, so bin 102 carries s's first
    harmonic, 2 * 2 / sin(pi / 200) over 400 points.
    """
    s = np.where(np.arange(200) < 100, 1.0, -1.0)
    bits = s[(51 * np.arange(400)) % 200]
    return bits, 0.02 / math.sin(math.pi / 200)


def bandpass_bits(amplitude, cycles=500, phase=0.3):
    """Bits of an error-feedback quantizer with NTF 1 + z^-2, for a tone at bin 102."""
    drive = amplitude * np.cos(2 * np.pi * 102 / 400 * np.arange(cycles) + phase)
    error = np.zeros(cycles + 2)
    bits = np.zeros(cycles)
    for n in range(cycles):
        wanted = drive[n] + error[n]
        bits[n] = 1.0 if wanted >= 0 else -1.0
        error[n + 2] = bits[n] - wanted
    return bits


def f_dac_levels(bits, tap_current):
    """Net F DAC current in each cycle for bits, with no bits before the first."""
    padded = np.concatenate([np.zeros(7), bits])
    return tap_current * (padded[6:-1] - padded[4:-3] + padded[2:-5] - padded[:-7])


# Tone error

def test_tone_exact_square_wave():
    print("checking the tone error of a square wave of known amplitude")
    bits, amplitude = square_at_bin_102()
    assert measure.tone_error_db(bits) == pytest.approx(20 * math.log10(amplitude / 0.5), abs=1e-9)
    assert measure.tone_error_db(bits, full_scale_amplitude=amplitude) == pytest.approx(0, abs=1e-9)
    assert measure.tone_error_db(bits, full_scale_amplitude=amplitude / 2) == pytest.approx(6.0206, abs=1e-4)


def test_tone_from_a_bandpass_bitstream():
    print("checking a -6 dBFS tone through a bandpass quantizer")
    # The quantizer leaves about 0.1 dB of its own noise in the bin
    assert measure.tone_error_db(bandpass_bits(0.5)[100:]) == pytest.approx(0, abs=0.2)
    assert measure.tone_error_db(bandpass_bits(0.25)[100:]) == pytest.approx(-6.02, abs=0.2)


def test_tone_reads_its_own_bin():
    print("checking that the tone is read at its own bin")
    pattern = np.tile([1.0, 1.0, -1.0, -1.0], 100)
    assert measure.tone_error_db(pattern, bin=100) == pytest.approx(20 * math.log10(math.sqrt(2) / 0.5), abs=1e-9)
    with pytest.raises(MeasurementError, match="no tone"):
        measure.tone_error_db(pattern)


@pytest.mark.parametrize(
    "bits",
    [np.array([]), np.ones(399), np.ones(401), np.r_[np.ones(399), np.nan], np.full(400, 0.5), np.ones((20, 20)), None],
    ids=["empty", "short", "long", "nan", "not_bits", "two_dimensional", "missing"],
)
def test_tone_rejects_bad_bits(bits):
    print("checking that bad bits fail")
    with pytest.raises(MeasurementError):
        measure.tone_error_db(bits)


def test_tone_rejects_a_bin_out_of_range():
    with pytest.raises(MeasurementError):
        measure.tone_error_db(np.ones(400), bin=200)


# SNDR

def spurred_record(spurs, size=4096, amplitude=0.5, out_of_band=()):
    """A tone at TONE plus sinusoids placed a whole number of bins from it."""
    n = np.arange(size)
    record = amplitude * np.cos(2 * np.pi * TONE / FS * n + 0.4) + 0.1
    for offset_bins, spur in spurs:
        record += spur * np.cos(2 * np.pi * (TONE / FS + offset_bins / size) * n + 1.0)
    for bin_index, spur in out_of_band:
        record += spur * np.cos(2 * np.pi * bin_index / size * n)
    return record


def expected_sndr(spurs, amplitude=0.5):
    return 10 * math.log10(amplitude ** 2 / 2 / sum(spur ** 2 / 2 for _, spur in spurs))


def test_sndr_counts_every_in_band_spur():
    print("checking SNDR against known in-band spurs, one two bins from the tone")
    spurs = [(2, 0.01), (-9, 0.005), (6, 0.007)]
    assert measure.sndr_db(spurred_record(spurs), TONE, FS, BAND) == pytest.approx(expected_sndr(spurs), abs=0.01)


def test_sndr_scales_with_noise_amplitude():
    print("checking that twice the spur amplitude costs 6.02 dB")
    spurs = [(3, 0.01), (-7, 0.006)]
    doubled = [(offset, 2 * spur) for offset, spur in spurs]
    single = measure.sndr_db(spurred_record(spurs), TONE, FS, BAND)
    double = measure.sndr_db(spurred_record(doubled), TONE, FS, BAND)
    assert single - double == pytest.approx(6.0206, abs=0.01)


def test_sndr_ignores_out_of_band_power():
    print("checking a bitstream-like record with strong out-of-band tones")
    spurs = [(4, 0.01)]
    record = spurred_record(spurs, out_of_band=[(500, 0.7), (1500, 0.6), (1024 + 40, 0.3)])
    assert measure.sndr_db(record, TONE, FS, BAND) == pytest.approx(expected_sndr(spurs), abs=0.05)


def test_sndr_with_white_noise():
    print("checking SNDR against seeded white noise")
    size, sigma = 65536, 0.01
    rng = np.random.default_rng(1)
    record = 0.5 * np.cos(2 * np.pi * TONE / FS * np.arange(size)) + rng.normal(0, sigma, size)
    in_band = sigma ** 2 * (BAND[1] - BAND[0]) / (FS / 2)
    assert measure.sndr_db(record, TONE, FS, BAND) == pytest.approx(10 * math.log10(0.125 / in_band), abs=0.5)


@pytest.mark.parametrize(
    "record, tone, band",
    [
        (np.array([]), TONE, BAND),
        (np.ones(50), TONE, BAND),
        (np.r_[np.ones(4095), np.nan], TONE, BAND),
        (np.ones(4096), TONE, (BAND[1], BAND[0])),
        (np.ones(4096), TONE, (FS / 4, FS)),
        (np.ones(4096), FS, BAND),
        (np.ones(4096), TONE, (1.0,)),
        (np.ones(4096), TONE, BAND),
    ],
    ids=["empty", "short", "nan", "reversed_band", "band_past_nyquist", "tone_past_nyquist", "garbled_band", "no_tone"],
)
def test_sndr_rejects_bad_input(record, tone, band):
    print("checking that a bad SNDR input fails")
    with pytest.raises(MeasurementError):
        measure.sndr_db(record, tone, FS, band)


# DAC current

def nrz(levels, period, start=0.0, extra_points=None):
    """Vertical-edged NRZ waveform, with optional extra points inside each cycle."""
    time, values = [], []
    for n, level in enumerate(levels):
        inside = [0.0] + sorted(extra_points[n] if extra_points else []) + [1.0]
        time += [start + (n + fraction) * period for fraction in inside]
        values += [level] * len(inside)
    return np.array(time), np.array(values)


def test_reference_carries_all_four_taps():
    print("checking the reference current amplitude")
    reference = measure.nrz_reference(np.tile([1.0, -1.0, -1.0], 30), 1e-4, PERIOD)
    assert measure.rms(*reference) == pytest.approx(4e-4, rel=1e-12)
    assert np.max(reference.values) == pytest.approx(4e-4)


def test_dac_ratio_at_the_notch_is_one():
    print("checking that an fs/4 pattern passes F at unity")
    bits = np.tile([1.0, 1.0, -1.0, -1.0], 40)
    measured = nrz(f_dac_levels(bits, 1e-4), PERIOD)
    reference = measure.nrz_reference(bits, 1e-4, PERIOD)
    ratio = measure.dac_rms_ratio(measured, reference, start=8 * PERIOD, stop=160 * PERIOD)
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_dac_ratio_of_a_constant_bit_is_zero():
    bits = np.ones(60)
    measured = nrz(f_dac_levels(bits, 1e-4), PERIOD)
    reference = measure.nrz_reference(bits, 1e-4, PERIOD)
    assert measure.dac_rms_ratio(measured, reference, start=8 * PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_dac_ratio_on_non_uniform_grids():
    print("checking the DAC ratio of random bits on a non-uniform time grid")
    rng = np.random.default_rng(3)
    bits = rng.choice([-1.0, 1.0], 300)
    levels = f_dac_levels(bits, 1e-4)

    # Crowd the time points into the cycles with a positive bit, as a solver would near edges
    extra = [rng.uniform(0, 1, 40 if bit > 0 else 1) for bit in bits]
    measured = nrz(levels, PERIOD, start=3e-9, extra_points=extra)
    reference = measure.nrz_reference(bits, 1e-4, PERIOD, start_time=0.0)

    expected = math.sqrt(np.mean(levels[8:299] ** 2)) / 4e-4
    window = (8 * PERIOD + 3e-9, 299 * PERIOD + 3e-9)
    assert measure.dac_rms_ratio(measured, reference, *window) == pytest.approx(expected, rel=1e-9)
    assert 0.4 < expected < 0.6


def test_rms_of_ramped_edges():
    print("checking the exact RMS of linear edges")
    time = np.array([0.0, 1.0, 1.02, 2.0, 2.02, 3.0])
    values = np.array([1.0, 1.0, -1.0, -1.0, 1.0, 1.0])
    energy = 3.0 - 2 * 0.02 + 2 * 0.02 / 3
    assert measure.rms(time, values) == pytest.approx(math.sqrt(energy / 3.0), rel=1e-12)


@pytest.mark.parametrize(
    "measured",
    [
        (np.array([]), np.array([])),
        (np.linspace(0, 1e-6, 10), np.ones(9)),
        (np.linspace(0, 1e-6, 10), np.r_[np.ones(9), np.nan]),
        (np.linspace(1e-6, 0, 10), np.ones(10)),
        (np.linspace(2e-6, 3e-6, 10), np.ones(10)),
        np.ones(10),
        None,
    ],
    ids=["empty", "wrong_length", "nan", "backwards", "no_overlap", "no_time", "missing"],
)
def test_dac_ratio_rejects_bad_current(measured):
    print("checking that a bad DAC current fails")
    reference = measure.nrz_reference(np.ones(20), 1e-4, PERIOD)
    with pytest.raises(MeasurementError):
        measure.dac_rms_ratio(measured, reference)


def test_dac_ratio_rejects_a_zero_reference():
    time = np.linspace(0, 1e-6, 10)
    with pytest.raises(MeasurementError):
        measure.dac_rms_ratio((time, np.ones(10)), (time, np.zeros(10)))


# Power

def test_power_sign_convention():
    print("checking power with delivering and absorbing sources")
    time = np.array([0.0, 1e-9, 5e-9, 2e-8])
    currents = {"vdd": np.full(4, -1e-3), "vrefn": np.full(4, 1e-3)}
    voltages = {"vdd": 1.2, "vrefn": 0.05}
    assert measure.power_mw(time, currents, voltages) == pytest.approx(1.15, rel=1e-12)

    # Check that a supply reported with the wrong sign reads negative
    flipped = {"vdd": np.full(4, 1e-3), "vrefn": np.full(4, 1e-3)}
    assert measure.power_mw(time, flipped, voltages) == pytest.approx(-1.25, rel=1e-12)


def test_power_averages_over_time_not_points():
    print("checking a pulsed load on a non-uniform grid")
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 2e-9, 4e-9])
    current = -np.array([1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0]) * 1e-3
    expected = 1.2 * (1.3 + 0.5 * 0.7) / 4.0
    assert measure.power_mw(time, {"vdd": current}, {"vdd": 1.2}) == pytest.approx(expected, rel=1e-12)
    window = measure.power_mw(time, {"vdd": current}, {"vdd": 1.2}, start=2e-9, stop=4e-9)
    assert window == pytest.approx(0.0, abs=1e-15)


def test_power_from_an_ngspice_run():
    print("checking power from the ngspice case power_sources")
    time, vectors = measure.read_named(CASES / "power_sources.txt", ["i(vdd)", "i(vrefp)", "i(vrefn)", "v(vdd)"])
    currents = {source: vectors[f"i({source})"] for source in ("vdd", "vrefp", "vrefn")}
    voltages = {"vdd": vectors["v(vdd)"], "vrefp": 0.75, "vrefn": 0.05}
    # 1.2 mW into 1.2 kohm, 0.6 mW into the half-time 1 mA load, 0.75 - 0.05 mW through the references
    assert measure.power_mw(time, currents, voltages) == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize(
    "currents, voltages",
    [
        ({}, {}),
        ({"vdd": np.ones(4)}, {"vss": 1.2}),
        ({"vdd": np.ones(3)}, {"vdd": 1.2}),
        ({"vdd": np.r_[np.ones(3), np.nan]}, {"vdd": 1.2}),
        ({"vdd": np.ones(4)}, {"vdd": np.ones(5)}),
        ({"vdd": np.ones(4)}, {"vdd": math.nan}),
    ],
    ids=["no_sources", "unmatched_names", "wrong_length", "nan_current", "wrong_voltage_length", "nan_voltage"],
)
def test_power_rejects_bad_input(currents, voltages):
    print("checking that a bad power input fails")
    with pytest.raises(MeasurementError):
        measure.power_mw(np.linspace(0, 1e-8, 4), currents, voltages)


# Worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print("checking the worst pick in both orders")
    items = list({"tt": 0.31, "ss_hot": 0.47, "ff_cold": -0.62}.items())[::order]
    values = dict(items)
    assert measure.worst(values, "max") == ("ss_hot", 0.47)
    assert measure.worst(values, "min") == ("ff_cold", -0.62)
    assert measure.worst(values, "abs") == ("ff_cold", -0.62)
    assert measure.worst([0.2, 0.9][::order], "max")[1] == 0.9
    assert measure.worst([0.2, 0.9][::order], "min")[1] == 0.2


@pytest.mark.parametrize("values, kind", [({}, "max"), ({"tt": math.nan, "ss": 1.0}, "max"), ({"tt": 1.0}, "median"), ({"tt": "1.0"}, "max")])
def test_worst_rejects_bad_input(values, kind):
    with pytest.raises(MeasurementError):
        measure.worst(values, kind)


# Readers

def test_read_wrdata_pairs():
    print("checking the wrdata reader on time and value pairs")
    data = measure.read_wrdata(CASES / "wrdata_clean.txt", vectors=2)
    assert data.time.tolist() == [0.0, 1e-9, 2e-9]
    assert data.values.tolist() == [[1.0, 1.0, 1.0], [2.0, 2.0, 2.0]]
    assert data.names == []


def test_read_wrdata_header():
    data = measure.read_wrdata(CASES / "power_sources.txt")
    assert data.names == ["i(vdd)", "i(vrefp)", "i(vrefn)", "v(vdd)"]
    assert data.values.shape == (4, data.time.size)
    assert data.values[0, 0] == pytest.approx(-1e-3)


@pytest.mark.parametrize(
    "name",
    ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_odd_columns.txt", "wrdata_nan.txt", "wrdata_garbled.txt",
     "wrdata_time_mismatch.txt", "wrdata_truncated.txt"],
)
def test_read_wrdata_rejects_bad_files(name):
    print(f"checking that {name} fails")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_checks_vector_count():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "wrdata_clean.txt", vectors=3)
    with pytest.raises(MeasurementError, match="no name header"):
        measure.read_named(CASES / "wrdata_clean.txt", ["v(out)"])
    with pytest.raises(MeasurementError, match="missing"):
        measure.read_named(CASES / "power_sources.txt", ["i(vcm)"])


def test_sample_bits():
    print("checking bit sampling and undecided samples")
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0])
    voltage = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert measure.sample_bits(time, voltage, [0.5, 1.5, 2.5], 0.6, 0.1).tolist() == [1.0, -1.0, 1.0]
    with pytest.raises(MeasurementError, match="undecided"):
        measure.sample_bits(time, voltage, [0.5, 1.05], 0.6, 0.1)
    with pytest.raises(MeasurementError):
        measure.sample_bits(time, voltage, [0.5, 3.5], 0.6, 0.1)
