# Tests of the Bunif4 model in Icarus, on ideal parameters

import shutil

import numpy as np
import pytest

from bunif import bench, fit4, measure, model, model4

BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)
SETTLE = 512
KEPT = 16384


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return model4.compile_model(tmp_path_factory.mktemp("image4"))


def write(parameters, folder):
    return model4.write_parameters(parameters, folder / "model.params", "test")


def test_ideal_weights_come_from_the_fitter():
    weights, error_pct = model4.ideal_weights()
    assert error_pct < 0.2
    assert weights["k1"] == pytest.approx(0.0487, abs=1e-4)
    assert weights["k12"] / weights["k1"] == pytest.approx(15.18, abs=0.01)
    assert sum(weights[f"fc{tap}"] for tap in range(model4.TAPS)) == pytest.approx(-1 / 3, abs=1e-3)


def test_ideal_model_matches_the_ideal_loop(image, tmp_path):
    offset = 16 * bench.FS / 16384
    tone = bench.NOTCH + offset
    print(f"running the ideal model for {SETTLE + KEPT} cycles at fs/4 + {offset / 1e3:.2f} kHz, -6 dBFS")
    path = write(model4.ideal_parameters(), tmp_path)
    _, bits = model.run_model(image, tmp_path / "tone", path, "modulate", SETTLE + KEPT, code=16,
                              amplitude=bench.FULL_SCALE, frequency=tone)
    sndr = measure.sndr_db(bits[SETTLE:], tone, bench.FS, BAND)

    # The NTF's own loop on the same tone and record
    instants = np.arange(SETTLE + KEPT)
    reference_bits = fit4.ideal_loop_bits(0.5 * np.sin(2 * np.pi * tone / bench.FS * instants))
    reference = measure.sndr_db(reference_bits[SETTLE:], tone, bench.FS, BAND)
    print(f"model {sndr:.2f} dB, ideal loop {reference:.2f} dB")
    assert reference == pytest.approx(52.2, abs=0.3)
    assert sndr == pytest.approx(reference, abs=1.5)


def calibrate_with_trace(image, folder, parameters):
    path = write(parameters, folder)
    trace = (folder / "trace.txt").resolve()
    figures, _ = model.run_model(image, folder / "calibrate", path, "calibrate", 9000, trace=trace)
    return figures, np.loadtxt(trace)


@pytest.mark.parametrize("best", [9, 22])
def test_calibration_finds_the_code_at_fs4(image, tmp_path, best):
    print(f"calibrating ideal resonators that sit at fs/4 on code {best}")
    figures, _ = calibrate_with_trace(image, tmp_path, model4.ideal_parameters(best_code=best))
    assert int(figures["error"]) == 0
    assert int(figures["code"]) == best
    assert int(figures["cycles"]) <= 8192


def test_resonator_1_rests_in_calibration_with_negative_damping(image, tmp_path):
    print("calibrating with resonator 1 at zeta = -0.005")
    parameters = model4.ideal_parameters(best_code=14, zeta=(-0.005, 0.0))
    figures, trace = calibrate_with_trace(image, tmp_path, parameters)
    assert int(figures["error"]) == 0 and int(figures["code"]) == 14
    calibrating = trace[:, 3] == 1
    assert np.count_nonzero(calibrating) > 4000
    assert np.max(np.abs(trace[calibrating, 1])) == 0.0
    # resonator 2 oscillates meanwhile, and resonator 1 is released afterwards
    assert np.max(np.abs(trace[calibrating, 2])) > 0.3
    released = trace[np.nonzero(calibrating)[0][-1] + 1:, 1]
    assert np.max(np.abs(released)) > 1e-3


def test_outputs_stay_within_their_clipping_levels(image, tmp_path):
    print("overdriving the ideal model at +6 dBFS against low clipping levels")
    parameters = dict(model4.ideal_parameters(), res1_clip_v=0.2, res2_clip_v=0.3)
    path = write(parameters, tmp_path)
    trace = (tmp_path / "trace.txt").resolve()
    model.run_model(image, tmp_path / "overload", path, "modulate", 400, code=16, amplitude=4 * bench.FULL_SCALE,
                    frequency=bench.NOTCH + 60e3, trace=trace)
    data = np.loadtxt(trace)
    assert np.max(np.abs(data[:, 1])) == pytest.approx(0.2, rel=1e-6)
    assert np.max(np.abs(data[:, 2])) == pytest.approx(0.3, rel=1e-6)


def test_parameter_file_round_trip(tmp_path):
    parameters = model4.ideal_parameters()
    path = write(parameters, tmp_path)
    assert model4.read_parameters(path)["k1"] == pytest.approx(parameters["k1"])
    assert len(model4.names()) == 16 + 3 * 7 + 4 * 32


def test_missing_parameter_fails_to_write_and_to_read(tmp_path):
    parameters = model4.ideal_parameters()
    del parameters["res2_clip_v"]
    with pytest.raises(model.ModelError):
        write(parameters, tmp_path)
    path = tmp_path / "short.params"
    path.write_text("k0 0.3\n")
    with pytest.raises(model.ModelError):
        model4.read_parameters(path)


@pytest.mark.parametrize("damage", ["missing", "garbled", "unknown"])
def test_model_refuses_a_damaged_parameter_file(image, tmp_path, damage):
    print(f"running the model on a parameter file with a {damage} line")
    path = write(model4.ideal_parameters(), tmp_path)
    lines = path.read_text().splitlines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith("f2_tap3_v ")]
    elif damage == "garbled":
        lines[5] = lines[5].split()[0] + " twelve"
    else:
        lines.append("f2_tap7_v 0.1")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.run_model(image, tmp_path / "run", path, "modulate", 50, code=16)
