# Tests of the bench helpers: raw files, resonance, oscillation, trim choice, Fc strings

import numpy as np
import pytest

from bunif import bench, fcdac, spice
from conftest import CASES


def write_raw(path, names, table, binary=True):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f" {row}\t" + "\n\t".join(f"{value:.15e}" for value in values) for row, values in enumerate(table)]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = np.column_stack([np.linspace(0, 1e-6, 7), np.arange(7.0), -np.arange(7.0) * 2])
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)", "I(Vdd)"], table, binary)
    vectors = spice.read_raw(path)
    assert sorted(vectors) == ["i(vdd)", "time", "v(a)"]
    assert np.allclose(vectors["i(vdd)"], -2 * np.arange(7.0))


def test_raw_truncated_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 7), np.arange(7.0)])
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], table)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_raw_without_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def resonator(frequency, notch, zeta, delay=3e-9):
    w0 = 2 * np.pi * notch
    s = 2j * np.pi * frequency
    return -2e4 * w0 * (s + w0) / (s ** 2 + 2 * zeta * w0 * s + w0 ** 2) * np.exp(-s * delay)


@pytest.mark.parametrize("notch, zeta", [(8.0e6, 0.002), (7.3e6, -0.003), (9.1e6, 0.0005), (6.2e6, 0.02)])
def test_resonance_known_pole(notch, zeta):
    frequency = np.linspace(5e6, 12e6, 351)
    found = bench.resonance(frequency, resonator(frequency, notch, zeta))
    assert found["notch_hz"] == pytest.approx(notch, rel=1e-5)
    assert found["zeta"] == pytest.approx(zeta, rel=0.02)


def test_resonance_at_sweep_edge_fails():
    frequency = np.linspace(5e6, 12e6, 351)
    with pytest.raises(spice.SimulationError):
        bench.resonance(frequency, resonator(frequency, 4.0e6, 0.002))


def test_resonance_not_finite_fails():
    frequency = np.linspace(5e6, 12e6, 351)
    response = resonator(frequency, 8e6, 0.002)
    response[10] = np.nan
    with pytest.raises(spice.SimulationError):
        bench.resonance(frequency, response)


def test_best_code_in_both_orders():
    low_first = {0: {"notch_hz": 7.90e6}, 1: {"notch_hz": 8.05e6}, 2: {"notch_hz": 8.30e6}}
    high_first = {0: {"notch_hz": 8.30e6}, 1: {"notch_hz": 8.05e6}, 2: {"notch_hz": 7.90e6}}
    assert bench.best_code(low_first) == 1
    assert bench.best_code(high_first) == 1
    assert bench.best_code({3: {"notch_hz": 7.98e6}, 4: {"notch_hz": 8.03e6}}) == 3


def test_oscillation_frequency_and_amplitude():
    time = np.arange(0, 20e-6, 1e-9)
    signal = 0.3 * np.sin(2 * np.pi * 8.01e6 * time) + 0.4
    frequency, amplitude = bench.oscillation(time, signal, 5e-6)
    assert frequency == pytest.approx(8.01e6, rel=1e-5)
    assert amplitude == pytest.approx(0.3, rel=1e-3)


def test_oscillation_that_died_fails():
    time = np.arange(0, 20e-6, 1e-9)
    signal = 0.3 * np.sin(2 * np.pi * 8e6 * time) * (time < 2e-6)
    with pytest.raises(spice.SimulationError):
        bench.oscillation(time, signal, 5e-6)


def test_envelope_start_counts_cycles_from_the_kick():
    time = np.arange(0, 20e-6, 0.5e-9)
    kick = 1e-6
    envelope = np.where(time < kick, 0.0, np.minimum(0.01 * np.exp((time - kick) / 1e-6), 0.3))
    signal = envelope * np.sin(2 * np.pi * 8e6 * time)
    cycles = bench.envelope_start(time, signal, kick, 0.3)
    expected = 1e-6 * np.log(0.27 / 0.01) / bench.PERIOD
    assert cycles == pytest.approx(expected, abs=1.5)


def test_fc_strings_follow_counts_and_signs():
    text = fcdac.strings([4, 17, 25, 50, 0], [1, -1, 1, -1], "note")
    lines = [line for line in text.splitlines() if line.startswith("x")]
    assert len(lines) == 2 * (4 + 17 + 25 + 50)
    assert "xr0p_1 d0h r0p_1" in text and "xr1p_1 d1l r1p_1" in text
    assert "tap 3, left open" in text
    assert "xr0p_17 r0p_16 sp" in text and "xr0n_17 r0n_16 sn" in text


@pytest.mark.parametrize("counts, signs", [([0, 17, 25, 50, 0], [1, -1, 1, -1]),
                                           ([4, 17, 25, 50, 0], [1, 0, 1, -1]),
                                           ([4, 17, 25, 50], [1, -1, 1, -1])])
def test_fc_strings_reject_bad_input(counts, signs):
    with pytest.raises(ValueError):
        fcdac.strings(counts, signs, "note")


def test_operating_point_by_source_stepping_is_kept():
    log = (CASES / "op_source_stepping.log").read_text()
    assert spice.fatal_lines(log) == []


def test_operating_point_from_a_transient_voids_the_run():
    log = (CASES / "op_transient_fallback.log").read_text()
    bad = spice.fatal_lines(log)
    assert any("source stepping failed" in line for line in bad)
    assert any("Transient op started" in line for line in bad)


def test_timestep_too_small_voids_the_run():
    assert spice.fatal_lines("Error: timestep too small; time = 1e-6") != []


def test_transient_operating_point_is_kept_with_the_clock_stopped():
    log = (CASES / "op_transient_fallback.log").read_text()
    assert spice.fatal_lines(log, accept_transient_op=True) == []


def test_failed_transient_operating_point_voids_the_run():
    log = "Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed\n"
    assert spice.fatal_lines(log, accept_transient_op=True) != []


def test_finished_transient_operating_point_after_stepping_is_kept():
    log = (CASES / "op_transient_seed.log").read_text()
    assert spice.fatal_lines(log, accept_transient_op=True) == []
    assert spice.fatal_lines(log) != []


def test_stopped_modulator_drops_only_the_delay_line():
    print("checking that the latch-free network is the modulator less its delay line, with the taps as ports")
    text, ports = bench.stopped_modulator()
    assert "bunif_delay" not in text and "xdelay" not in text
    for instance in ("xres", "xfdac", "xfcdac", "xcomp", "xrinp9", "xminp", "xcdrefp", "xcw3"):
        assert f"\n{instance} " in text
    assert ports[-16:] == list(bench.TAP_NETS + bench.TAP_BAR_NETS)
    assert not {"rst_n", "cal_bit", "dout"} & set(ports)
    assert {"clk", "inp", "inn", "cal_mode", "osc", "vdd", "vss"} <= set(ports)


@pytest.mark.parametrize("edit", ["no delay line", "no tap", "no subcircuit"])
def test_stopped_modulator_refuses_a_garbled_parent(tmp_path, edit):
    text = (spice.ROOT / bench.MODULATOR_FILES[0]).read_text()
    if edit == "no delay line":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("xdelay"))
    elif edit == "no tap":
        text = text.replace("xfdac t0 t1", "xfdac tx t1")
    else:
        text = text.replace(".subckt bunif_mod", ".subckt bunif_top")
    path = tmp_path / "bunif_mod.spice"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        bench.stopped_modulator(path)


def test_stopped_testbench_holds_the_reset_taps_and_the_seed():
    print("checking the tap levels of the reset delay line, the latch nodeset and the seed")
    deck = bench.stopped_testbench(16, 1.08, seed={"xdut.outp": 0.39, "xdut.xres.xcn1_plate0": 0.23})
    assert "vtap_t0 t0 0 0.0" in deck and "vtap_c3 c3 0 0.0" in deck
    assert "vtap_t0b t0b 0 1.08" in deck and "vtap_c3b c3b 0 1.08" in deck
    assert ".nodeset v(xdut.q)=0 v(xdut.qb)=1.08" in deck
    assert ".nodeset v(xdut.xres.xcn1_plate0)=0.23" in deck
    assert "b4=1" in deck and "b0=0" in deck
    assert "vclk clk_source 0 0" in deck
    assert "rst" not in deck and "sg13g2_dfrbp_1" not in deck


def test_seed_known_answer():
    seed = bench.read_seed(CASES / "network" / "seed_clean.txt")
    assert seed["xdut.xp"] == pytest.approx(0.39891088715)
    assert seed["xdut.xres.xcn1_plate0"] == pytest.approx(0.23025533775)
    assert seed["c0b"] == pytest.approx(1.2)
    # the latch, the code inputs, branch currents and device nodes are left out
    assert not {"xdut.q", "xdut.qb", "d0", "d4", "vvdd#branch"} & set(seed)
    assert not [name for name in seed if "#" in name]


def test_seed_leaves_out_thermal_nodes_and_dac_string_joints():
    print("checking which nodes of the DACs and resistors the seed keeps")
    seed = bench.read_seed(CASES / "network" / "seed_dac_and_thermal.txt")
    assert seed["xdut.xfdac.d0h"] == pytest.approx(0.051637750013)
    assert seed["xdut.xres.net_72_5_371_245"] == 0.0
    assert seed["xdut.xp"] == pytest.approx(0.39891088715)
    assert not {"xdut.xfdac.r0p_1", "xdut.xfcdac.rk0n_2", "xdut.xfdac.xr0p_1.dt", "xdut.xres.xrn1_3.dt"} & set(seed)


@pytest.mark.parametrize("name", ["seed_garbled.txt", "seed_missing.txt"])
def test_seed_garbled_or_incomplete_fails(name):
    with pytest.raises(spice.SimulationError):
        bench.read_seed(CASES / "network" / name)


def test_network_log_by_newton_with_a_decided_latch_is_kept():
    log = (CASES / "network" / "ac_newton.log").read_text()
    bench.check_newton(log)
    bench.check_latches(log, 1.2, 1)


def test_network_log_with_source_stepping_voids_the_run():
    for log in ((CASES / "network" / "ac_metastable.log").read_text(), (CASES / "op_source_stepping.log").read_text()):
        with pytest.raises(spice.SimulationError):
            bench.check_newton(log)


@pytest.mark.parametrize("name,count", [("ac_undecided.log", 1), ("ac_newton.log", 2), ("op_source_stepping.log", 1)])
def test_undecided_or_missing_latch_voids_the_run(name, count):
    path = CASES / "network" / name if name.startswith("ac_") else CASES / name
    with pytest.raises(spice.SimulationError):
        bench.check_latches(path.read_text(), 1.2, count)


def fake_seed_runs(monkeypatch, settled_log, settled_file="seed_settled.txt"):
    """Stand-ins for ngspice that write the case files where the seed decks print them."""
    network = CASES / "network"
    decks = {}

    def run(text, name, folder, **options):
        folder.mkdir(parents=True, exist_ok=True)
        decks[name] = text
        if name == "seed":
            for printed in ("seed.txt", "seed_osc.txt"):
                (folder / printed).write_text((network / "seed_clean.txt").read_text())
            return (CASES / "op_source_stepping.log").read_text()
        if settled_file:
            (folder / "seed_settled.txt").write_text((network / settled_file).read_text())
        return settled_log

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "deck", lambda title, context, body, includes=(): body)
    return decks


def test_seed_is_settled_with_the_latch_decided(tmp_path, monkeypatch):
    print("settling the stepped seed by Newton and checking which seed each mode gets")
    decks = fake_seed_runs(monkeypatch, (CASES / "network" / "settled_newton.log").read_text())
    seeds = bench.operating_point_seed({"vdd": 1.2}, tmp_path)
    assert seeds[0]["xdut.xp"] == pytest.approx(0.39891091208)
    assert seeds[0]["xdut.xcomp.xnandq.net1"] == pytest.approx(1.4598810147e-7)
    assert seeds[1]["xdut.xp"] == pytest.approx(0.39891088715)
    # the settling deck starts from the stepped seed, at code 0 with the cell off
    assert ".nodeset v(xdut.xcomp.xnandq.net1)=0.4887281485" in decks["settled"]
    assert "b0=0" in decks["settled"] and "b4=0" in decks["settled"] and "osc_on=0" in decks["settled"]
    assert "latch settled" in decks["settled"] and "alter vosc" not in decks["settled"]


@pytest.mark.parametrize("log", ["op_source_stepping.log", "network/settled_undecided.log", None])
def test_seed_settled_by_stepping_or_undecided_fails(tmp_path, monkeypatch, log):
    fake_seed_runs(monkeypatch, (CASES / log).read_text() if log else "No. of Data Rows : 1\n")
    with pytest.raises(spice.SimulationError):
        bench.operating_point_seed({"vdd": 1.2}, tmp_path)


@pytest.mark.parametrize("settled_file", [None, "seed_garbled.txt", "seed_missing.txt"])
def test_seed_settled_without_a_full_print_fails(tmp_path, monkeypatch, settled_file):
    fake_seed_runs(monkeypatch, (CASES / "network" / "settled_newton.log").read_text(), settled_file)
    with pytest.raises((spice.SimulationError, FileNotFoundError)):
        bench.operating_point_seed({"vdd": 1.2}, tmp_path)
