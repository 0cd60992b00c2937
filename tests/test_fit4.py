"""Fourth-order fitter tests"""

import math
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from bunif import bench, fit, fit4, measure, model
from bunif.fit import FitError
from conftest import ROOT

# Weights of the ideal loop to three decimals (k0, k1, k12, Fc0 .. Fc6)
PLAN = np.array([0.011, 0.049, 0.739, -0.693, 0.695, -0.589, 0.403, -0.212, 0.060, 0.003])
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)
WARMUP = 512
KEPT = 16384


@pytest.fixture(scope="module")
def basis():
    return fit4.ideal_responses(64)


@pytest.fixture(scope="module")
def ideal(basis):
    return fit4.fit_weights(basis, 64)


def test_target_impulse_response():
    print("checking the fourth-order NTF impulse response")
    h = fit4.target_response(6)
    assert h == pytest.approx([1, 0, 2 - 1.2251, 0, 1 - 1.2251 * 0.7749 - 0.4415, 0], abs=1e-12)


def test_cascade_first_output_is_the_single_resonator():
    print("checking resonator 1 of the cascade against the closed form")
    time = np.linspace(0, 12, 241)
    x1, _ = fit4.cascade_pulse(time, 2.5, 3.5)
    assert x1 == pytest.approx(fit.resonator_pulse(time, 2.5, 3.5), abs=1e-12)


def test_cascade_against_simulation():
    print("checking the cascade's pulse response against a fine simulation")
    omega = fit.OMEGA
    single = np.array([-omega, -omega ** 2])
    cascade = signal.lti(np.polymul(single, single), np.polymul([1, 0, omega ** 2], [1, 0, omega ** 2]))
    time = np.linspace(0, 10, 20001)
    pulse = ((time >= 2.5) & (time < 3.5)).astype(float)
    _, simulated, _ = signal.lsim(cascade, pulse, time)
    _, x2 = fit4.cascade_pulse(time[::100], 2.5, 3.5)
    # lsim holds the input linearly between points, so each pulse edge costs about a step's worth
    assert np.max(np.abs(simulated[::100] - x2)) < 1e-2
    assert np.max(np.abs(x2)) > 1


def test_bunif_timing_samples():
    print("checking the path through both resonators on Bunif's F1 timing")
    rows = fit4.ideal_responses(16, f1_start=fit4.BUNIF_F1_START)
    # Odd samples pi/18, -pi/4 and 23 pi/36 that no even Fc tap can cancel
    assert rows[1, [3, 5, 7]] == pytest.approx([math.pi / 18, -math.pi / 4, 23 * math.pi / 36], abs=1e-9)
    assert rows[0] == pytest.approx(rows[2], abs=1e-9)


def test_fc_rows(basis):
    for row, delay in enumerate(fit4.FC_DELAYS, start=3):
        assert basis[row].tolist() == [1.0 if n == delay else 0.0 for n in range(64)]


def test_ideal_fit(ideal):
    print(f"checking the ideal fit: error {ideal.error_pct:.4f}% of the peak")
    assert ideal.error_pct < 1
    assert ideal.error_pct == pytest.approx(0.1837, abs=0.005)
    assert ideal.weights == pytest.approx(PLAN, rel=0.05)


def test_fc_taps_sum_to_a_third(ideal):
    print(f"checking the Fc sum: {np.sum(ideal.weights[3:]):+.6f}")
    assert np.sum(ideal.weights[3:]) == pytest.approx(-1 / 3, abs=1e-3)


def test_fit_follows_resonator_gain(ideal):
    print("checking that the weights absorb a 2% low gain in both resonators")
    result = fit4.fit_weights(fit4.ideal_responses(64, rn=0.98), 64)
    scale = np.ones(10)
    scale[:3] = [1 / 0.98, 1 / 0.98 ** 2, 1 / 0.98]
    assert result.weights == pytest.approx(ideal.weights * scale, rel=1e-6)
    assert result.error_pct == pytest.approx(ideal.error_pct, abs=1e-6)


def test_fit_with_late_pulses(ideal):
    print("checking the fit with every F pulse 2% of a period late")
    result = fit4.fit_weights(fit4.ideal_responses(64, delay=0.02), 64)
    assert ideal.error_pct < result.error_pct < 0.3
    # k0 moves by about -1.7 per period of delay and turns negative at 0.0065
    assert result.weights[0] == pytest.approx(-0.0226, abs=0.001)
    assert result.weights[1:] == pytest.approx(ideal.weights[1:], rel=0.2, abs=0.005)


def test_bunif_timing_is_singular():
    print("checking that F1 on Bunif's rising-edge timing fails as singular")
    rows = fit4.ideal_responses(64, f1_start=fit4.BUNIF_F1_START)
    with pytest.raises(FitError, match="dependent"):
        fit4.fit_weights(rows, 64)


@pytest.mark.parametrize("row", [0, 1, 2, 3, 9])
def test_sign_of_a_basis_flips_its_weight(basis, ideal, row):
    print(f"checking that flipping basis row {row} flips its weight")
    flipped = basis.copy()
    flipped[row] *= -1
    expected = ideal.weights.copy()
    expected[row] *= -1
    assert fit4.fit_weights(flipped, 64).weights == pytest.approx(expected, rel=1e-6)


def garbled_bases(basis):
    with_nan = basis.copy()
    with_nan[1, 10] = np.nan
    with_inf = basis.copy()
    with_inf[5, 4] = np.inf
    repeated = basis.copy()
    repeated[2] = repeated[0]
    empty_row = basis.copy()
    empty_row[4] = 0
    return {
        "nan": with_nan,
        "inf": with_inf,
        "repeated_row": repeated,
        "zero_row": empty_row,
        "missing_row": basis[:9],
        "extra_row": np.vstack([basis, basis[:1] * 0.5 + basis[1:2]]),
        "too_short": basis[:, :40],
        "text": [["a"] * 64] * 10,
    }


@pytest.mark.parametrize("name", ["nan", "inf", "repeated_row", "zero_row", "missing_row", "extra_row", "too_short", "text"])
def test_fit_rejects_garbled_basis(basis, name):
    print(f"checking that a garbled basis ({name}) fails")
    with pytest.raises(FitError):
        fit4.fit_weights(garbled_bases(basis)[name], 64)


def test_fit_rejects_too_few_samples(basis):
    with pytest.raises(FitError):
        fit4.fit_weights(basis, 16)
    with pytest.raises(FitError):
        fit4.ideal_responses(12)


def test_round_exact_ratios():
    print("checking unit rounding where the ratios are whole")
    weights = np.array([0.01, 0.04, 0.7, -0.64, 0.32, -0.16, 0.08, -0.04, 0.02, -0.01])
    result = fit4.round_to_units(weights, conversion=1.0, k0_count=64)
    assert result.counts.tolist() == [64, 16, 1, 2, 4, 8, 16, 32, 64]
    assert result.weights == pytest.approx(weights, abs=1e-12)
    assert result.weight_error < 1e-12
    assert math.isnan(result.error_pct)


def test_round_the_ideal_weights(basis, ideal):
    print("checking unit rounding of the ideal weights with a conversion of 0.1")
    result = fit4.round_to_units(ideal.weights, conversion=0.1, k0_count=64, basis_responses=basis)
    # Fc5 and Fc6 would need 117 and 2288 units, so they are left out
    assert result.counts.tolist() == [64, 14, 10, 10, 12, 17, 33, 0, 0]
    assert result.weights[1] == pytest.approx(ideal.weights[0] * 64 / 14, rel=1e-12)
    assert result.weights[3] == pytest.approx(-ideal.weights[0] * 64 / 10 / 0.1, rel=1e-12)
    assert result.weights[2] == ideal.weights[2]
    assert result.weights[8:].tolist() == [0.0, 0.0]
    assert 5 < result.error_pct < 15


@pytest.mark.parametrize(
    "weights, conversion, k0_count",
    [
        (PLAN, 0.0, 64),
        (PLAN, math.nan, 64),
        (PLAN, "one", 64),
        (PLAN, 1.0, 0),
        (PLAN, 1.0, 6.5),
        (PLAN[:9], 1.0, 64),
        (np.concatenate([[0.0], PLAN[1:]]), 1.0, 64),
        (np.concatenate([[np.nan], PLAN[1:]]), 1.0, 64),
    ],
    ids=["zero_conversion", "nan_conversion", "text_conversion", "no_k0_units", "fractional_units", "nine_weights",
         "zero_k0", "nan_weight"],
)
def test_round_rejects_bad_input(weights, conversion, k0_count):
    print("checking that bad rounding input fails")
    with pytest.raises(FitError):
        fit4.round_to_units(weights, conversion, k0_count)


def test_round_rejects_a_mismatched_basis(basis):
    with pytest.raises(FitError):
        fit4.round_to_units(PLAN, 1.0, 64, basis_responses=basis[:9])


def test_command_prints_the_figure():
    print("running python3 -m bunif.fit4 ideal")
    run = subprocess.run([sys.executable, "-m", "bunif.fit4", "ideal"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = [line for line in run.stdout.splitlines() if line.startswith("ideal_error_pct = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(0.1837, abs=0.005)
    assert "k2   +15.18" in run.stdout


def test_command_fails_loudly(monkeypatch, capsys):
    print("checking that a failing fit exits non-zero without a figure")
    bunif_timing = fit4.ideal_responses(64, f1_start=fit4.BUNIF_F1_START)
    monkeypatch.setattr(fit4, "ideal_responses", lambda samples: bunif_timing)
    assert fit4.main(["ideal"]) != 0
    output = capsys.readouterr()
    assert "ideal_error_pct" not in output.out
    assert "linearly dependent" in output.err


def test_command_rejects_unknown_source(capsys):
    with pytest.raises(SystemExit) as stop:
        fit4.main(["schematic"])
    assert stop.value.code != 0
    assert "ideal_error_pct" not in capsys.readouterr().out


def worst_sndr(amplitude):
    n = np.arange(WARMUP + KEPT)
    figures = []
    for offset in model.OFFSETS_HZ:
        tone = bench.NOTCH + offset
        bits = fit4.ideal_loop_bits(amplitude * np.sin(2 * np.pi * tone / bench.FS * n))[WARMUP:]
        figures.append(measure.sndr_db(bits, tone, bench.FS, BAND))
        print(f"  offset {offset / 1e3:+8.2f} kHz: SNDR {figures[-1]:.2f} dB")
    return min(figures)


@pytest.mark.parametrize("level, expected", [(-6, 51.35), (-30, 21.66)])
def test_ideal_loop_sndr(level, expected):
    print(f"checking the ideal fourth-order loop at {level} dBFS over the eight offsets")
    # 51.35 and 21.66 dB when this test was written; the second-order NTF reads
    # 37.6 and 0.7 dB, and twice or half the amplitude moves either by 2.8 dB
    # or more
    amplitude = 0.5 if level == -6 else 10 ** (level / 20)
    assert worst_sndr(amplitude) == pytest.approx(expected, abs=0.5)


def test_ideal_loop_passes_the_tone_at_unit_gain():
    print("checking the sign and gain of the ideal loop's signal transfer")
    tone = bench.NOTCH + model.OFFSETS_HZ[0]
    n = np.arange(WARMUP + KEPT)
    stimulus = 0.5 * np.sin(2 * np.pi * tone / bench.FS * n)
    bits = fit4.ideal_loop_bits(stimulus)[WARMUP:]
    gain = np.dot(bits, stimulus[WARMUP:]) / np.dot(stimulus[WARMUP:], stimulus[WARMUP:])
    assert gain == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("stimulus", [[], [0.0] * 4, [0.0] * 10 + [math.nan], np.zeros((4, 4)), "abc"])
def test_ideal_loop_rejects_garbled_stimulus(stimulus):
    with pytest.raises(FitError):
        fit4.ideal_loop_bits(stimulus)
