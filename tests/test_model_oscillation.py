# Tests of the model's oscillation mode in Icarus

import shutil

import numpy as np
import pytest

from bunif import bench, model

NATURAL_HZ = 8.0e6


def parameters(shift):
    values = {name: 0.0 for name in model.names()}
    for code in range(bench.CODES):
        values[f"f0_{code:02d}"] = NATURAL_HZ
        values[f"zeta_{code:02d}"] = 0.003
    for tap, sign in enumerate((1, -1, 1, -1)):
        values[f"fdac_tap{tap}_v"] = 0.01 * sign
    values.update(res_gain=-1.0, res_zero=1.18, k0=-0.3, tap_delay_ns=2.0, zeta_osc=-0.03, osc_limit_v=0.4,
                  osc_shift=shift)
    return values


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return model.compile_model(tmp_path_factory.mktemp("image"))


def oscillation_hz(image, folder, shift):
    path = model.write_parameters(parameters(shift), folder / "model.params", "test")
    trace = (folder / "trace.txt").resolve()
    model.run_model(image, folder, path, "oscillate", 400, code=16, trace=trace)
    data = np.loadtxt(trace)
    frequency, _ = bench.oscillation(data[:, 0] * 1e-9, data[:, 1], 200 * bench.PERIOD)
    return frequency


def test_oscillation_sits_at_the_natural_frequency(image, tmp_path):
    assert oscillation_hz(image, tmp_path, 0.0) == pytest.approx(NATURAL_HZ, rel=1e-4)


@pytest.mark.parametrize("shift", [0.004, -0.004])
def test_oscillation_moves_by_the_shift(image, tmp_path, shift):
    assert oscillation_hz(image, tmp_path, shift) == pytest.approx(NATURAL_HZ * (1 + shift), rel=1e-4)
