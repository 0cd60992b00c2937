"""Compensation fitter tests"""

import math
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from bunif import fit
from bunif.fit import FitError
from conftest import ROOT

IDEAL = np.array([1 / 3, -1 / 2, 1 / 3, -1 / 6, 0.0])


def test_target_impulse_response():
    print("checking the target NTF impulse response")
    h = fit.target_response(8)
    assert h == pytest.approx([1, 0, 2 / 3, 0, -2 / 9, 0, 2 / 27, 0], abs=1e-12)


def test_resonator_pulse_against_simulation():
    print("checking the closed-form pulse response against a fine simulation")
    omega = fit.OMEGA
    resonator = signal.lti([-omega, -omega ** 2], [1, 0, omega ** 2])
    time = np.linspace(0, 10, 20001)
    pulse = ((time >= 1) & (time < 2)).astype(float)
    _, simulated, _ = signal.lsim(resonator, pulse, time)
    closed = fit.resonator_pulse(time, 1, 2)
    assert np.max(np.abs(simulated - closed)) < 2e-3


def test_ideal_resonator_samples():
    print("checking the sampled F-path response")
    basis = fit.ideal_responses(12)
    assert basis[0] == pytest.approx([0, 0, -0.5, 0, 1, 0, -1.5, 0, 2, 0, -2, 0], abs=1e-12)
    for row, delay in enumerate(fit.FC_DELAYS, start=1):
        assert basis[row].tolist() == [1.0 if n == delay else 0.0 for n in range(12)]


def test_ideal_fit():
    print("checking the fit on ideal responses")
    result = fit.fit(fit.ideal_responses(64), 64)
    assert result.weights == pytest.approx(IDEAL, abs=1e-6)
    assert result.error_pct < 1e-6
    assert result.h_fit == pytest.approx(result.h_target, abs=1e-9)


def test_fit_follows_resonator_gain():
    print("checking that k0 absorbs a 2% low resonator gain")
    result = fit.fit(fit.ideal_responses(64, rn=0.98), 64)
    assert result.weights == pytest.approx([IDEAL[0] / 0.98, *IDEAL[1:]], abs=1e-6)
    assert result.error_pct < 1e-6


def test_fit_with_low_resonator_frequency():
    print("checking the fit with a resonator 2% below fs/4")
    result = fit.fit(fit.ideal_responses(64, omega=0.98 * fit.OMEGA), 64)
    # The resonator poles become the NTF zeros, which moves h[1] by 2 cos(0.98 pi/2) = 6.3% of the peak
    floor = 200 * abs(math.cos(0.98 * fit.OMEGA))
    assert floor <= result.error_pct < floor + 1.0
    assert np.all(np.isfinite(result.weights))


def test_fit_with_late_pulses():
    print("checking the fit with F pulses 2% of a period late")
    result = fit.fit(fit.ideal_responses(64, delay=0.02), 64)
    assert 0.01 < result.error_pct < 1.0
    assert result.weights == pytest.approx(IDEAL, abs=0.01)


@pytest.mark.parametrize("row", range(5))
def test_sign_of_a_basis_flips_its_weight(row):
    print(f"checking that flipping basis row {row} flips its weight")
    basis = fit.ideal_responses(64)
    basis[row] *= -1
    expected = IDEAL.copy()
    expected[row] *= -1
    assert fit.fit(basis, 64).weights == pytest.approx(expected, abs=1e-6)


def garbled_bases():
    basis = fit.ideal_responses(64)
    with_nan = basis.copy()
    with_nan[0, 10] = np.nan
    with_inf = basis.copy()
    with_inf[3, 5] = np.inf
    empty_row = basis.copy()
    empty_row[2] = 0
    repeated = basis.copy()
    repeated[4] = repeated[3]
    return {
        "nan": (with_nan, 64),
        "inf": (with_inf, 64),
        "one_dimensional": (basis[0], 64),
        "too_short": (basis[:, :40], 64),
        "too_few_samples": (basis, 8),
        "no_rows": (np.zeros((0, 64)), 64),
        "zero_row": (empty_row, 64),
        "repeated_row": (repeated, 64),
        "text": ([["a"] * 64] * 5, 64),
        "fractional_samples": (basis, 63.5),
    }


@pytest.mark.parametrize("name", list(garbled_bases()))
def test_fit_rejects_garbled_basis(name):
    print(f"checking that a garbled basis ({name}) fails")
    basis, samples = garbled_bases()[name]
    with pytest.raises(FitError):
        fit.fit(basis, samples)


def test_round_exact_ratios():
    print("checking unit rounding where the ratios are whole")
    result = fit.round_to_units(IDEAL, conversion=1.0, k0_count=6, basis_responses=fit.ideal_responses(64))
    assert result.counts.tolist() == [6, 4, 6, 12, 0]
    assert result.weights == pytest.approx(IDEAL, abs=1e-12)
    assert result.weight_error < 1e-12
    assert result.error_pct < 1e-9


def test_round_leaves_its_error():
    print("checking unit rounding with a conversion of 0.7")
    result = fit.round_to_units(IDEAL, conversion=0.7, k0_count=6, basis_responses=fit.ideal_responses(64))
    # Ratios 1.05, 0.7 and 0.35 against 6 units round to 6, 9 and 17 units
    assert result.counts.tolist() == [6, 6, 9, 17, 0]
    built = np.array([1 / 3, -6 / 6 / 3 / 0.7, 6 / 9 / 3 / 0.7, -6 / 17 / 3 / 0.7, 0.0])
    assert result.weights == pytest.approx(built, abs=1e-12)
    assert result.weight_error == pytest.approx(abs(built[1] + 0.5) / 0.5, rel=1e-9)
    assert 0.1 < result.error_pct < 10
    assert math.isnan(fit.round_to_units(IDEAL, 0.7, 6).error_pct)


def test_round_drops_taps_beyond_the_longest_string():
    result = fit.round_to_units([1 / 3, -1 / 2, 1e-3, 0.0, 0.0], conversion=1.0, k0_count=6, max_count=64)
    assert result.counts.tolist() == [6, 4, 0, 0, 0]


@pytest.mark.parametrize(
    "weights, conversion, k0_count",
    [
        (IDEAL, 0.0, 6),
        (IDEAL, math.nan, 6),
        (IDEAL, 1.0, 0),
        (IDEAL, 1.0, 6.5),
        ([0.0, -0.5, 0.3, 0.1, 0.0], 1.0, 6),
        ([1 / 3, np.nan, 0.3, 0.1, 0.0], 1.0, 6),
        ([1 / 3], 1.0, 6),
    ],
    ids=["zero_conversion", "nan_conversion", "no_k0_units", "fractional_units", "zero_k0", "nan_weight", "no_taps"],
)
def test_round_rejects_bad_input(weights, conversion, k0_count):
    print("checking that bad rounding input fails")
    with pytest.raises(FitError):
        fit.round_to_units(weights, conversion, k0_count)


def test_round_rejects_a_mismatched_basis():
    with pytest.raises(FitError):
        fit.round_to_units(IDEAL, 1.0, 6, basis_responses=fit.ideal_responses(64)[:4])


def test_command_prints_the_figure():
    print("running python3 -m bunif.fit ideal")
    run = subprocess.run([sys.executable, "-m", "bunif.fit", "ideal"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = [line for line in run.stdout.splitlines() if line.startswith("ideal_error_pct = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) < 1e-6


def test_command_fails_loudly(monkeypatch, capsys):
    print("checking that a failing fit exits non-zero without a figure")

    def broken(samples):
        raise FitError("basis simulation failed")

    monkeypatch.setattr(fit, "ideal_responses", broken)
    assert fit.main(["ideal"]) != 0
    output = capsys.readouterr()
    assert "ideal_error_pct" not in output.out
    assert "basis simulation failed" in output.err


def test_command_rejects_unknown_source(capsys):
    with pytest.raises(SystemExit) as stop:
        fit.main(["schematic"])
    assert stop.value.code != 0
    assert "ideal_error_pct" not in capsys.readouterr().out


def test_ideal_loop_from_rest_with_no_input():
    print("checking the ideal one-bit loop's first steps by hand")
    # y = 0, 0, 2/3, 2/3, 0, 0, ... so every decision is +1 and the
    # bitstream holds no power at fs/4
    bits = fit.ideal_loop_bits(np.zeros(64))
    assert bits.tolist() == [1.0] * 64


def test_ideal_loop_tone():
    print("checking the ideal loop's SNDR at -6 dBFS against its known answer")
    from bunif import bench, measure

    tone = bench.NOTCH + 80 * 1953.125
    n = np.arange(512 + 16384)
    bits = fit.ideal_loop_bits(0.5 * np.sin(2 * np.pi * tone / bench.FS * n))[512:]
    band = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)
    # 41.07 dB when this test was written
    assert measure.sndr_db(bits, tone, bench.FS, band) == pytest.approx(41.07, abs=0.5)


@pytest.mark.parametrize("stimulus", [[], [0.0] * 4, [0.0] * 10 + [math.nan], np.zeros((4, 4)), "abc"])
def test_ideal_loop_rejects_garbled_stimulus(stimulus):
    with pytest.raises(FitError):
        fit.ideal_loop_bits(stimulus)
