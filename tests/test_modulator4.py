"""Bunif4 modulator bench and Fc DAC fit helpers"""

import math

import numpy as np
import pytest

from benches import modulator4
from bunif import bench, fit4, measure, spice
from conftest import CASES, ROOT
from scripts import fit4_schematic



def string_share(tap):
    """The part of a tap's level that reaches its divider node, the string over the whole tap."""
    return modulator4.F_STRING_OHMS[tap] * modulator4.F_UNITS[tap] / modulator4.F_UNIT_OHMS


def dac_vectors(drive):
    """Every tap's divider node at its loaded level for a +1 bit, virtual grounds at vcm."""
    vectors = {"v(xdut.v1p)": np.full(3, 0.4), "v(xdut.v1n)": np.full(3, 0.4)}
    for tap in range(7):
        vectors[f"v(xdut.xfdac1.d{tap}h)"] = np.full(3, 0.4 + drive * string_share(tap))
        vectors[f"v(xdut.xfdac1.d{tap}l)"] = np.full(3, 0.4 - drive * string_share(tap))
    return vectors


def test_fdac_current_follows_the_tap_signs():
    # Positive taps add 2 units' current each way, negative taps take it back:
    # 2*0.056*(2 - 5 + 7 - 8 + 7 - 5 + 2)/720k is zero, so one tap is flipped.
    vectors = dac_vectors(0.056)
    assert np.allclose(modulator4.fdac_current(vectors), 0.0, atol=1e-15)
    vectors["v(xdut.xfdac1.d3l)"], vectors["v(xdut.xfdac1.d3h)"] = (vectors["v(xdut.xfdac1.d3h)"],
                                                                   vectors["v(xdut.xfdac1.d3l)"])
    expected = 2 * 0.056 * 16 / 720e3
    assert np.allclose(modulator4.fdac_current(vectors), expected, rtol=1e-12)


def test_fdac_current_needs_every_tap():
    vectors = dac_vectors(0.056)
    del vectors["v(xdut.xfdac1.d6l)"]
    with pytest.raises(KeyError):
        modulator4.fdac_current(vectors)


def test_fdac_current_counts_the_divider_in_each_tap():
    # Tap 0 alone at 10 mV on its divider nodes drives 20 mV across its 324 kohm strings
    vectors = {"v(xdut.v1p)": np.full(2, 0.4), "v(xdut.v1n)": np.full(2, 0.4)}
    for tap in range(7):
        for side in "hl":
            vectors[f"v(xdut.xfdac1.d{tap}{side})"] = np.full(2, 0.4)
    vectors["v(xdut.xfdac1.d0h)"] = np.full(2, 0.41)
    vectors["v(xdut.xfdac1.d0l)"] = np.full(2, 0.39)
    assert np.allclose(modulator4.fdac_current(vectors), 0.02 / 324e3, rtol=1e-12)


def test_fdac_drive_is_the_dividers_share_of_the_references():
    vectors = {"v(vrefp)": np.array([0.75, 0.74]), "v(vrefn)": np.array([0.05, 0.06])}
    assert modulator4.fdac_drive(vectors) == pytest.approx(0.16 * 0.69)
    del vectors["v(vrefn)"]
    with pytest.raises(KeyError):
        modulator4.fdac_drive(vectors)


def test_fs4_share():
    assert modulator4.fs4_share(np.tile([1, 1, -1, -1], 50)) == 1.0
    assert modulator4.fs4_share(np.ones(40)) == 0.0


# Fc DAC strings from the fitted weights

def ideal_weights():
    return fit4.fit_weights(fit4.ideal_responses(48), 48).weights


def test_paths_follow_the_weight_signs_and_sizes():
    weights = ideal_weights()
    paths = dict((name, (ohms, sign)) for name, ohms, sign in fit4_schematic.path_ohms(weights, 0.7))
    assert paths["k1"][0] == pytest.approx(fit4_schematic.K1_OHMS)
    # k0 and k1 are positive in fit4's convention, so their p sides join sn
    assert paths["k0"][1] == -1 and paths["k1"][1] == -1
    assert paths["fc0"][1] == 1 and paths["fc1"][1] == -1
    expected = fit4_schematic.K1_OHMS * abs(weights[1]) * 0.7 / abs(weights[3])
    assert paths["fc0"][0] == pytest.approx(expected)


def test_built_weights_come_back_within_rounding():
    weights = ideal_weights()
    weights[9] = 1e-6
    # The ideal rows are in loop units, not volts, so a swing of 50 puts the
    # Fc paths near 50 kohm as in the circuit
    paths = fit4_schematic.path_ohms(weights, 50)
    lines, built = fit4_schematic.build_paths(paths)
    result = fit4_schematic.built_weights(weights, paths, built, 50)
    assert math.isinf(built["fc6"])
    assert any(line == "* fc6, left open" for line in lines)
    for index in range(9):
        if index != 2:
            assert result[index] == pytest.approx(weights[index], rel=0.01)
    assert result[9] == 0
    assert result[2] == result[1]


def test_string_segments_and_squares():
    lines, ohms, squares = fit4_schematic.string("rfc0p", "d0h", "sp", 150e3)
    assert len(lines) == 3
    assert lines[0].startswith("xrfc0p_1 d0h rfc0p_1 vss rppd w=0.5u")
    assert lines[-1].split()[2] == "sp"
    assert ohms == pytest.approx(150e3, rel=0.002)
    assert squares == 3 * round((50e3 - 140) / 253.9)


def test_impulse_netlist_opens_the_calibration_switches(tmp_path):
    path = fit4_schematic.impulse_netlist(tmp_path, hold_f2=True)
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xcalinv", "xinput"):
            assert "cal_mode" not in words and "vss" in words
    assert "\nxinput inp inn vcm x1p x1n v1p v1n v2p v2n vss cal_mode_b vdd vss bunif4_input\n" in text
    assert "\nxcalinv cal_mode_b vss vdd vss sg13g2_inv_1\n" in text
    assert "\n.subckt bunif4_input " in text
    fdac2 = [line for line in text.splitlines() if line.startswith("xfdac2 ")]
    assert fdac2 == ["xfdac2 " + " ".join(["vss"] * 7 + ["vdd"] * 7)
                     + f" v2p v2n vrefp vrefn vdd vss bunif_fdac7 scale={fit4_schematic.RUN_SCALE:g}"]
    assert ([line.split()[-1] for line in text.splitlines() if line.startswith("xfdac1 ")]
            == [f"scale={fit4_schematic.RUN_SCALE:g}"])
    assert "xdelay clk rst_n q qb cal_mode cal_bit dout" in text
    assert (ROOT / "spice" / "bunif4_mod.spice").read_text().count("cal_mode") > text.count("cal_mode")


def ideal_f1_vectors(bits, drive, steps=32):
    """Every F1 tap carrying bit n from n+2.5+2k to n+3.5+2k at the given drive."""
    time = np.arange((bits.size - 20) * steps) / steps * bench.PERIOD
    vectors = {"time": time, "v(xdut.v1p)": np.full(time.size, 0.4), "v(xdut.v1n)": np.full(time.size, 0.4)}
    for tap in range(7):
        index = np.floor(time / bench.PERIOD - 2.5 - 2 * tap + 1e-9).astype(int)
        level = np.where(index >= 0, bits[np.clip(index, 0, bits.size - 1)], 0.0)
        vectors[f"v(xdut.xfdac1.d{tap}h)"] = 0.4 + drive * string_share(tap) * level
        vectors[f"v(xdut.xfdac1.d{tap}l)"] = 0.4 - drive * string_share(tap) * level
    return vectors


def test_f1_ratio_of_the_ideal_loop():
    # The ideal fourth-order loop's F1 current is about 0.36 of the bitstream's
    n = np.arange(700)
    bits = fit4.ideal_loop_bits(0.5 * np.sin(2 * np.pi * (0.25 + 160e3 / 32e6) * n))
    vectors = ideal_f1_vectors(bits, 0.056)
    reference = measure.nrz_reference(bits[100:500], 0.112 * 36 / 720e3, bench.PERIOD, 100 * bench.PERIOD, taps=1)
    ratio = measure.dac_rms_ratio((vectors["time"], modulator4.fdac_current(vectors)), reference,
                                  reference.time[0], reference.time[-1])
    assert ratio == pytest.approx(0.364, abs=0.005)


def test_worst_overload_in_both_orders():
    from benches import model4 as model4_bench
    runs = [{"sndr_db": 47.0, "res1_swing_v": 0.17, "res2_swing_v": 0.22, "res1_ratio": 0.82, "res2_ratio": 1.3},
            {"sndr_db": 49.0, "res1_swing_v": 0.18, "res2_swing_v": 0.21, "res1_ratio": 0.91, "res2_ratio": 0.85}]
    for order in (runs, runs[::-1]):
        assert model4_bench.worst_overload(order) == {"sndr_db": 47.0, "res1_swing_v": 0.18, "res2_swing_v": 0.22,
                                                      "res1_ratio": 0.91, "res2_ratio": 1.3}
    with pytest.raises(measure.MeasurementError):
        model4_bench.worst_overload([])


def overload_vectors(cycles, peaks):
    """A clock rising at every whole period and both resonators at a given peak a side in each window of cycles."""
    steps = 32
    time = (np.arange(cycles * steps + 2 * steps) - steps / 2) * bench.PERIOD / steps
    phase = (time / bench.PERIOD) % 1.0
    vectors = {"time": time, "v(clk)": np.where(phase < 0.5, 1.2, 0.0)}
    for name, windows in peaks.items():
        amplitude = np.zeros_like(time)
        for (first, last), peak in windows:
            amplitude[(time >= first * bench.PERIOD) & (time < last * bench.PERIOD)] = peak
        wave = amplitude * np.sin(2 * np.pi * bench.NOTCH * time + 0.3)
        vectors[f"v(xdut.{name}p)"] = 0.4 + wave
        vectors[f"v(xdut.{name}n)"] = 0.4 - wave
    return vectors


def overload_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_overload_known_answer(capsys):
    # Clean peaks 0.1 and 0.2 V a side, 0.3 and 0.4 in the burst, then envelopes of 0.05 and 0.3 once held
    peaks = {"x1": [((10, 40), 0.1), ((40, 60), 0.3), ((60, 600), 0.05)],
             "x2": [((10, 40), 0.2), ((40, 60), 0.4), ((60, 600), 0.3)]}
    bits = np.tile([1, 1, 0, 0], 150)
    modulator4.overload(overload_vectors(600, peaks), bits, 10, 40, 20, 0.6 * 2, 600)
    figures = overload_figures(capsys)
    assert float(figures["swing_res1_v"]) == pytest.approx(0.1, rel=0.01)
    assert float(figures["swing_res2_v"]) == pytest.approx(0.2, rel=0.01)
    assert float(figures["held_res1_v"]) == pytest.approx(0.05, rel=0.01)
    assert float(figures["overload_res1_ratio"]) == pytest.approx(0.5, rel=0.01)
    assert float(figures["overload_res2_ratio"]) == pytest.approx(1.5, rel=0.01)


def test_overload_needs_the_held_window():
    peaks = {"x1": [((10, 300), 0.1)], "x2": [((10, 300), 0.2)]}
    with pytest.raises(measure.MeasurementError):
        modulator4.overload(overload_vectors(300, peaks), np.zeros(300), 10, 40, 20, 1.2, 300)


def test_overload_without_held_cycles_fails():
    with pytest.raises(measure.MeasurementError):
        modulator4.main(["--cycles", "500", "--discard", "100", "--burst", "400", "200"])


def test_burst_sources_start_on_whole_tone_periods():
    text = bench.testbench(13, amplitude=0.1, frequency=8.16e6, burst=(400.2 * bench.PERIOD, 600 * bench.PERIOD, 0.1))
    starts = [float(line.split()[6]) for line in text.splitlines() if line.startswith(("vburst", "vback"))]
    assert len(starts) == 4
    for start in starts:
        assert start * 8.16e6 == pytest.approx(round(start * 8.16e6), abs=1e-9)
    assert starts[0] == pytest.approx(400 * bench.PERIOD, abs=0.5 / 8.16e6)
    with pytest.raises(ValueError):
        bench.testbench(13, amplitude=0.1, burst=(600e-9, 400e-9, 0.1))
