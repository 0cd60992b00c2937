# Tests of the model's parameter transfer and of its ring measurement

import math
import re

import numpy as np
import pytest

from bunif import bench, model, spice
from conftest import CASES, ROOT

PROBES = CASES / "model"


def damped_ring(frequency, zeta, cycles=120, samples=64):
    natural = 2 * np.pi * frequency
    damped = natural * math.sqrt(1 - zeta * zeta)
    time = np.arange(cycles * samples) / (samples * frequency)
    return time, np.exp(-zeta * natural * time) * np.sin(damped * time) + 0.3


@pytest.mark.parametrize("zeta", [0.004, -0.003, 0.0])
def test_ring_known_answer(zeta):
    frequency, measured = model.ring_frequency(*damped_ring(8.1e6, zeta))
    assert frequency == pytest.approx(8.1e6, rel=1e-4)
    assert measured == pytest.approx(zeta, abs=1e-4)


def test_ring_reads_a_slower_ring_as_slower():
    fast, _ = model.ring_frequency(*damped_ring(8.0e6, 0.002))
    slow, _ = model.ring_frequency(*damped_ring(4.0e6, 0.002))
    assert fast / slow == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("trace", [np.zeros(500), np.full(500, np.nan)])
def test_ring_without_a_ring_fails(trace):
    with pytest.raises(model.ModelError):
        model.ring_frequency(np.arange(500) * 1e-9, trace)


def test_ring_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0.0 1.0\n1.9 \n")
    with pytest.raises((model.ModelError, ValueError)):
        model.trace_frequency(path, 0.0)


@pytest.mark.parametrize("gain, zero", [(-3.2, 1.18), (1.7, 0.9)])
def test_resonator_numerator_known_answer(gain, zero):
    frequency = np.linspace(4e6, 16e6, 241)
    w0, zeta = 2 * np.pi * 8.05e6, 0.003
    s = 2j * np.pi * frequency
    response = gain * w0 * (s + zero * w0) / (s * s + 2 * zeta * w0 * s + w0 * w0)
    fitted_gain, fitted_zero = model.resonator_numerator(frequency, response, 8.05e6, zeta)
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert fitted_zero == pytest.approx(zero, rel=1e-9)


def test_resonator_numerator_refuses_another_form():
    frequency = np.linspace(4e6, 16e6, 241)
    w0 = 2 * np.pi * 8e6
    s = 2j * np.pi * frequency
    response = w0 * (s + w0) / (s * s + 0.006 * w0 * s + w0 * w0)
    with pytest.raises(spice.SimulationError):
        model.resonator_numerator(frequency, response, 8.4e6, 0.003)


def test_resonator_numerator_garbled_fails():
    with pytest.raises(spice.SimulationError):
        model.resonator_numerator(np.linspace(4e6, 16e6, 5), np.ones(5), 8e6, 0.003)


def test_probe_log_known_answer():
    probes = model.read_probes((PROBES / "probes_clean.log").read_text())
    inputs = model.read_inputs((PROBES / "inputs_clean.log").read_text())
    parameters = model.dac_parameters(probes, inputs)
    # 2 uA per 0.1 V of input, F taps of +-2 uA and +-4 uA, Fc taps of +4 and -2 mV, k0 of -0.3
    assert parameters["k0"] == pytest.approx(-0.3)
    assert parameters["fdac_tap0_v"] == pytest.approx(-0.1)
    assert parameters["fdac_tap1_v"] == pytest.approx(0.1)
    assert parameters["fdac_tap2_v"] == pytest.approx(-0.1)
    assert parameters["fc_tap0_v"] == pytest.approx(4e-3)
    assert parameters["fc_tap1_v"] == pytest.approx(-2e-3)
    assert parameters["fc_tap2_v"] == pytest.approx(0.5e-3)
    assert parameters["fc_tap3_v"] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["probes_missing.log", "probes_garbled.log"])
def test_probe_log_incomplete_fails(name):
    with pytest.raises(spice.SimulationError):
        model.read_probes((PROBES / name).read_text())


@pytest.mark.parametrize("name", ["inputs_missing.log", "inputs_garbled.log"])
def test_input_log_incomplete_fails(name):
    with pytest.raises(spice.SimulationError):
        model.read_inputs((PROBES / name).read_text())


def test_probe_and_input_decks_split_the_dacs_from_the_network():
    print("checking that the DAC copies stand alone and the input current runs on the seeded network")
    probes = model.probe_deck({"vdd": 1.2})
    assert probes.count("bunif_fdac") == 1 and probes.count("bunif_fcdac") == 1
    assert "bunif_stopped" not in probes and "vinp" not in probes
    inputs = model.input_deck({"vdd": 1.2}, seed={"xdut.outp": 0.4})
    assert "bunif_stopped" in inputs and "bunif_delay" not in inputs
    assert ".nodeset v(xdut.outp)=0.4" in inputs and 'echo "latch base' in inputs
    assert "alter vinp dc=0.45" in inputs and "alter vinn dc=0.35" in inputs


def test_tap_delay_deck_holds_the_step_over_each_current_rise():
    print("checking the solver breakpoints, tolerance and length of the tap delay run")
    deck = model.tap_delay_deck({"vdd": 1.2}, 7)
    corners = set()
    for delay, rise, fall, width, period in re.findall(
            r"^vbreak\d break\d 0 pulse\(0 1 (\S+) (\S+)n (\S+)n (\S+)n (\S+)\)$", deck, re.MULTILINE):
        assert float(period) == pytest.approx(bench.PERIOD)
        start = float(delay)
        for step in (0, float(rise), float(rise) + float(width), float(rise) + float(width) + float(fall)):
            corners.add(round((start + step * 1e-9 - bench.PERIOD / 2) * 1e12))
    # one breakpoint every 0.25 ns from 0.25 ns before the clock source's edge to 3.5 ns after it
    assert corners == set(range(-250, 3501, 250))
    assert re.search(r"^rbreak3 break3 0 1k$", deck, re.MULTILINE)
    assert ".options method=gear reltol=1e-3" in deck
    assert f"tran 100p {7 * bench.PERIOD} 0 1n" in deck


def complete_parameters():
    parameters = {key: 0.0 for key in model.names()}
    parameters.update({f"f0_{code:02d}": 8e6 for code in range(bench.CODES)})
    return parameters


def test_parameter_file_round_trip(tmp_path):
    parameters = complete_parameters()
    parameters["k0"] = -0.321
    path = model.write_parameters(parameters, tmp_path / "model.params", "test")
    assert model.read_parameters(path)["k0"] == pytest.approx(-0.321)


def test_parameter_file_missing_key_fails(tmp_path):
    parameters = complete_parameters()
    del parameters["zeta_osc"]
    with pytest.raises(model.ModelError):
        model.write_parameters(parameters, tmp_path / "model.params", "test")
    path = tmp_path / "short.params"
    path.write_text("k0 0.3\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_parameter_file_garbled_fails(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text("k0 zero\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_offsets_lie_in_the_band_on_bins():
    assert len(model.OFFSETS_HZ) == 8
    assert all(abs(offset) < 250e3 for offset in model.OFFSETS_HZ)
    assert all(abs(offset / model.BIN_HZ - round(offset / model.BIN_HZ)) < 1e-9 for offset in model.OFFSETS_HZ)


def clock_and_step(delay, sign=1.0, cycles=16, period=31.25e-9, step=1e-11):
    """A clock that rises at (k + 1/2) periods, and a current that alternates after each rise."""
    time = np.arange(0, cycles * period, step)
    clock = np.where((time / period) % 1.0 >= 0.5, 1.2, 0.0)
    rises = (np.arange(cycles) + 0.5) * period
    current = np.zeros_like(time)
    for index, rise in enumerate(rises):
        current[time >= rise + delay] = sign * (1 if index % 2 else -1) * 2e-6
    return time, clock, current


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tap_delay_known_answer(sign):
    time, clock, current = clock_and_step(0.7e-9, sign)
    assert model.edge_to_step_delay(time, clock, current, 0.6) == pytest.approx(0.7e-9, abs=2e-11)


def test_tap_delay_without_steps_fails():
    time, clock, _ = clock_and_step(0.7e-9)
    with pytest.raises(spice.SimulationError):
        model.edge_to_step_delay(time, clock, np.zeros_like(time), 0.6)


def ramp_decisions(offset, cycles=100, span=0.02, vdd=1.2, period=31.25e-9, step=1e-10):
    """Clock and q of an ideal comparator on the offset ramp, flipping where the ramp crosses the offset."""
    first = 10e-9
    time = np.arange(0, first + (cycles + 1) * period, step)
    clock = np.where(((time - first) / period) % 1.0 < 0.5, vdd, 0.0)
    clock[time < first] = 0.0
    q = np.zeros_like(time)
    for edge in first + np.arange(cycles + 1) * period:
        level = -span / 2 + span * (edge - first) / (cycles * period)
        q[time >= edge + 1e-9] = vdd if level > offset else 0.0
    return time, clock, q


@pytest.mark.parametrize("offset", [-3.3e-3, 2.1e-3])
def test_comparator_offset_known_answer(offset):
    time, clock, q = ramp_decisions(offset)
    assert model.first_flip_offset(time, clock, q, 1.2, 100, 0.02) == pytest.approx(offset, abs=2.1e-4)


def test_comparator_offset_outside_the_ramp_fails():
    time, clock, q = ramp_decisions(0.05)
    with pytest.raises(spice.SimulationError):
        model.first_flip_offset(time, clock, q, 1.2, 100, 0.02)


def test_no_block_store_is_left():
    print("checking that the block simulations keep nothing for another bench")
    assert not hasattr(model, "BLOCK_STORE") and not hasattr(model, "block_parameters")
    makefile = (ROOT / "Makefile").read_text()
    assert "build/blocks" not in makefile
