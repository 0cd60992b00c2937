# Tests of the Bunif4 model in Icarus, on ideal parameters

import shutil

import numpy as np
import pytest

from bunif import bench, fit4, measure, model, model4, spice
from conftest import CASES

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


def test_loop_filter_matches_the_fitted_loop(image, tmp_path):
    print("forcing one +1 decision into the ideal model and reading the comparator input on every cycle")
    # Lift the clipping, because the open loop's response grows without bound
    path = write(dict(model4.ideal_parameters(), res1_clip_v=100.0, res2_clip_v=100.0), tmp_path)
    trace = (tmp_path / "decisions.txt").resolve()
    model.run_model(image, tmp_path / "impulse", path, "impulse", 80, trace=trace)
    levels = {int(cycle): float(value) for _, cycle, value in (line.split() for line in trace.read_text().splitlines())}

    # The bit steps from -1 to +1, and the comparator sees -L, so each sample moves by -2 L
    weights, _ = model4.ideal_weights()
    loop = np.array([weights[name] for name in fit4.NAMES]) @ fit4.ideal_responses(48)
    moved = np.array([levels[16 + sample] - levels[16] for sample in range(48)])
    assert np.max(np.abs(moved + 2 * loop)) < 1e-6 * np.max(np.abs(loop))


def calibrate_with_trace(image, folder, parameters):
    path = write(parameters, folder)
    trace = (folder / "trace.txt").resolve()
    figures, _ = model.run_model(image, folder / "calibrate", path, "calibrate", 9000, trace=trace)
    return figures, np.loadtxt(trace)


@pytest.mark.parametrize("best", [9, 22])
def test_calibration_finds_the_code_at_fs4(image, tmp_path, best):
    print(f"calibrating ideal resonators that sit at fs/4 on code {best}")
    figures, _ = calibrate_with_trace(image, tmp_path, model4.ideal_parameters(tuned_code=best))
    assert int(figures["error"]) == 0
    assert int(figures["code"]) == best
    assert int(figures["cycles"]) <= 8192


def test_resonator_1_rests_in_calibration_with_negative_damping(image, tmp_path):
    print("calibrating with resonator 1 at zeta = -0.005")
    parameters = model4.ideal_parameters(tuned_code=14, zeta=(-0.005, 0.0))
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


# Block simulations

CASES4 = CASES / "model4"


def resonator(frequency, natural, zeta, gain, zero):
    w0 = 2 * np.pi * natural
    s = 2j * np.pi * frequency
    return gain * w0 * (s + zero * w0) / (s * s + 2 * zeta * w0 * s + w0 * w0)


def test_resonator_2_is_read_from_the_ratio_of_the_outputs():
    print("fitting two resonators in cascade, the second from x2 over x1")
    frequency = np.linspace(4e6, 16e6, 241)
    first = resonator(frequency, 8.05e6, 0.003, -0.064, 1.24)
    second = resonator(frequency, 7.95e6, -0.004, -0.18, 1.27)
    table = model4.fit_table({16: {"x1": (frequency, first), "x2": (frequency, first * second)}})
    assert table[16][1]["notch_hz"] == pytest.approx(8.05e6, rel=1e-6)
    assert table[16][2]["notch_hz"] == pytest.approx(7.95e6, rel=1e-6)
    assert table[16][1]["zeta"] == pytest.approx(0.003, abs=1e-6)
    assert table[16][2]["zeta"] == pytest.approx(-0.004, abs=1e-6)
    _, (_, ratio) = model4.resonator_responses({"x1": (frequency, first), "x2": (frequency, first * second)})
    gain, zero = model.resonator_numerator(frequency, ratio, 7.95e6, -0.004)
    assert gain == pytest.approx(-0.18, rel=1e-6) and zero == pytest.approx(1.27, rel=1e-6)


def test_numerator_skips_the_peak_that_the_pole_fit_misses():
    print("fitting the numerator with zeta 16% off")
    frequency = np.linspace(4e6, 16e6, 241)
    response = resonator(frequency, 8.0005e6, 0.0045, -0.063, 1.33)
    with pytest.raises(spice.SimulationError):
        model.resonator_numerator(frequency, response, 7.998e6, 0.0038)
    gain, zero = model4.numerator((frequency, response), {"notch_hz": 7.998e6, "zeta": 0.0038})
    assert gain == pytest.approx(-0.063, rel=0.01) and zero == pytest.approx(1.33, rel=0.01)


def test_mismatched_sweeps_fail():
    frequency = np.linspace(4e6, 16e6, 241)
    response = resonator(frequency, 8e6, 0.003, 1.0, 1.0)
    with pytest.raises(spice.SimulationError):
        model4.resonator_responses({"x1": (frequency, response), "x2": (frequency[:-1], response[:-1])})


def test_best_code_takes_the_smaller_worse_notch():
    table = {11: {1: {"notch_hz": 8.14e6}, 2: {"notch_hz": 8.02e6}},
             12: {1: {"notch_hz": 8.10e6}, 2: {"notch_hz": 7.99e6}},
             13: {1: {"notch_hz": 7.97e6}, 2: {"notch_hz": 7.86e6}}}
    # worse errors 1.75%, 1.25% and 1.75%
    assert model4.best_code(table) == 12


def damping_table(rows):
    return {code: {1: {"zeta": first}, 2: {"zeta": second}} for code, first, second in rows}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_damping_keeps_the_sign_of_the_largest_magnitude(order):
    print("picking the worst damping of each resonator in both orders")
    rows = [(4, 0.0024, 0.0059), (13, -0.0031, 0.0049), (31, 0.0006, -0.0030)]
    table = damping_table(rows[::order])
    assert model4.worst_damping(table, 1) == (13, -0.0031)
    assert model4.worst_damping(table, 2) == (4, 0.0059)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_damping_takes_a_negative_worst(order):
    print("picking a negative damping over a smaller positive one")
    table = damping_table([(0, 0.0012, -0.0052), (31, 0.0008, 0.0026)][::order])
    assert model4.worst_damping(table, 2) == (0, -0.0052)


@pytest.mark.parametrize("table", [{}, damping_table([(4, 0.001, float("nan"))]), {4: {1: {"zeta": 0.001}}},
                                   {4: {1: {"notch_hz": 8e6}, 2: {"notch_hz": 8e6}}}, [0.001, 0.002]],
                         ids=["empty", "nan", "no_resonator_2", "no_zeta", "not_a_table"])
def test_worst_damping_of_a_bad_table_fails(table):
    print("checking that a bad fit table gives no worst damping")
    with pytest.raises(measure.MeasurementError):
        model4.worst_damping(table, 2)


def test_probe_logs_known_answer():
    probes = model4.read_probes((CASES4 / "probes_clean.log").read_text())
    summing = model4.read_probes((CASES4 / "summing_clean.log").read_text(), "summing", 1, model4.SUMMING_LABELS)
    parameters, gains = model4.dac_parameters(probes, summing)
    # -0.07 V of x1 per input volt, x2 at -0.2 of x1, taps of +-0.0056 V at x1 and +-0.016 V at x2
    assert gains["input_gain"] == pytest.approx(-0.07)
    assert gains["r12_gain"] == pytest.approx(-0.2)
    assert parameters["f1_tap0_v"] == pytest.approx(-0.04)
    assert parameters["f1_tap1_v"] == pytest.approx(0.04)
    assert parameters["f2_tap0_v"] == pytest.approx(-0.04)
    assert parameters["f2_tap3_v"] == pytest.approx(0.04)
    assert parameters["fc_tap0_v"] == pytest.approx(0.08)
    assert parameters["fc_tap3_v"] == pytest.approx(-0.047)
    assert parameters["fc_tap6_v"] == pytest.approx(0.0)
    assert parameters["k0"] == pytest.approx(0.024)
    assert parameters["k1"] == pytest.approx(0.536)


@pytest.mark.parametrize("name", ["probes_missing.log", "probes_garbled.log"])
def test_probe_log_incomplete_fails(name):
    with pytest.raises(spice.SimulationError):
        model4.read_probes((CASES4 / name).read_text())


def test_summing_log_incomplete_fails():
    with pytest.raises(spice.SimulationError):
        model4.read_probes((CASES4 / "summing_missing.log").read_text(), "summing", 1, model4.SUMMING_LABELS)


def test_stopped_network_is_bunif4_less_its_delay_line():
    print("checking the latch-free Bunif4 network and its probe decks")
    text, ports = bench.stopped_modulator(model4.NETWORK.path, model4.NETWORK)
    assert "bunif_delay7" not in text and "\nxdelay " not in text
    for instance in ("xres1", "xres2", "xfdac1", "xfdac2", "xfcdac", "xcomp", "xinput", "xbias", "xr12p1", "xmrst1"):
        assert f"\n{instance} " in text
    assert text.index(".subckt bunif4_input ") < text.index(".subckt bunif4_stopped ")
    assert text.index(".subckt bunif4_bias ") < text.index(".subckt bunif4_stopped ")
    assert ".subckt bunif4_mod " not in text
    assert ports[-42:] == list(model4.NETWORK.tap_nets + model4.NETWORK.tap_bar_nets)
    assert not {"rst_n", "cal_bit", "dout"} & set(ports)
    deck = model4.probe_deck({"vdd": 1.2}, {"xdut.x1p": 0.4})
    assert "bunif4_stopped" in deck and ".nodeset v(xdut.x1p)=0.4" in deck
    assert "alter vtap_b6 dc=1.2" in deck and "alter vtap_a0b dc=0" in deck and "alter vtap_c0" not in deck
    assert "vtap_c3b c3b 0 1.2" in deck
    summing = model4.summing_deck({"vdd": 1.2})
    assert summing.count("bunif_fcdac7") == 1 and "bunif4_stopped" not in summing


def test_tap_delay_deck_loads_the_line_with_both_dacs():
    deck = model4.tap_delay_deck({"vdd": 1.2}, 11, 2.5)
    assert "bunif_delay7" in deck and "bunif_fdac7 scale=1" in deck and "bunif_fdac7 scale=2.5" in deck
    assert "save v(clk) i(vf1p) i(vf2p)" in deck
    assert deck.count("vbreakr") == 4 and deck.count("vbreakf") == 4


def test_f2_scale_is_read_from_the_top_level(tmp_path):
    assert model4.f2_scale() > 0
    path = tmp_path / "top.spice"
    path.write_text("xfdac2 b0 v2p v2n bunif_fdac7\n")
    with pytest.raises(spice.SimulationError):
        model4.f2_scale(path)


def limited(drive, level=0.8, gain=10.0, creep=0.1):
    """A differential output that follows the drive up to level, then creeps."""
    linear = gain * drive
    return np.where(np.abs(linear) < level, linear, np.sign(drive) * (level + creep * (np.abs(drive) - level / gain)))


def test_clipping_level_is_read_at_the_smaller_knee():
    drive = np.linspace(-0.4, 0.4, 81)
    assert model4.read_clip(drive, limited(drive)) == pytest.approx(0.8, abs=0.01)
    skewed = np.where(drive > 0, limited(drive, 0.7), limited(drive))
    assert model4.read_clip(drive, skewed) == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("damage", ["linear", "short", "nan", "inverted"])
def test_clipping_sweep_without_both_limits_fails(damage):
    drive = np.linspace(-0.4, 0.4, 81)
    output = limited(drive)
    if damage == "linear":
        output = 2 * drive
    elif damage == "short":
        drive, output = drive[:10], output[:10]
    elif damage == "nan":
        output[5] = np.nan
    else:
        output = -output
    with pytest.raises(spice.SimulationError):
        model4.read_clip(drive, output)


def test_envelope_known_answer():
    envelope = model4.read_envelope(CASES / "model4" / "envelope_clean.txt", 3)
    assert envelope[:, 0].max() == pytest.approx(0.15)
    assert envelope[:, 1].max() == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["envelope_garbled.txt", "envelope_short.txt", "envelope_absent.txt"])
def test_envelope_garbled_short_or_missing_fails(name):
    with pytest.raises(model.ModelError):
        model4.read_envelope(CASES / "model4" / name, 3)


def test_burst_is_in_phase_and_recovers_on_the_ideal_model(image, tmp_path):
    print("a 0 dBFS burst of 200 cycles on the ideal model, clipping at the ideal levels")
    path = write(model4.ideal_parameters(), tmp_path)
    tone = bench.NOTCH + 160e3
    clean, burst, after = 2048, 200, 1280
    cycles = clean + burst + after
    envelope_path = (tmp_path / "envelope.txt").resolve()
    settings = dict(code=16, amplitude=model4.FULL_SCALE_V / 2, frequency=tone, model_seed=1)
    _, plain = model.run_model(image, tmp_path / "plain", path, "modulate", clean, **settings)
    _, bits = model.run_model(image, tmp_path / "burst", path, "modulate", cycles, burst_start=clean,
                              burst_cycles=burst, burst_amplitude=model4.FULL_SCALE_V, envelope=envelope_path,
                              **settings)
    # Nothing before the burst moves, the burst doubles the input, and the peaks come back
    assert np.array_equal(plain, bits[:clean])
    envelope = model4.read_envelope(envelope_path, cycles)
    for column in (0, 1):
        reference = envelope[SETTLE:clean, column].max()
        assert envelope[clean:clean + burst, column].max() > 1.5 * reference
        assert envelope[clean + burst + 256:, column].max() < reference


def test_burst_needs_a_length(image, tmp_path):
    path = write(model4.ideal_parameters(), tmp_path)
    with pytest.raises(model.ModelError):
        model.run_model(image, tmp_path / "burst", path, "modulate", 600, code=16, amplitude=0.1, burst_start=100)


def test_envelope_median_takes_the_peak_of_each_period():
    # Two columns, periods of four cycles: peaks 4, 8, 12 and 3, 2, 1 (an unequal order in each)
    peaks = np.column_stack([np.arange(1.0, 13.0), np.array([3, 0, 0, 0, 2, 0, 0, 0, 1, 0, 0, 0], dtype=float)])
    assert model4.envelope_median(peaks, 4) == pytest.approx([8.0, 2.0])
    assert model4.envelope_median(peaks[::-1], 4) == pytest.approx([8.0, 2.0])


@pytest.mark.parametrize("rows", [0, 10])
def test_envelope_median_of_a_broken_window_fails(rows):
    with pytest.raises(model.ModelError):
        model4.envelope_median(np.ones((rows, 2)), 4)


def test_recovered_envelope_takes_the_held_window():
    # Cycles 0 to 9 are the burst's, then 256 cycles of recovery at 5, then 256 held at 1
    peaks = np.concatenate([np.full(10, 9.0), np.full(256, 5.0), np.full(256, 1.0)])[:, None]
    assert model4.recovered_envelope(peaks, 10) == pytest.approx([1.0])
    with pytest.raises(model.ModelError):
        model4.recovered_envelope(peaks[:-1], 10)
