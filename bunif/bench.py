# Modulator testbench shared by the command benches

import pathlib
import re
from typing import NamedTuple

import numpy as np

from . import spice

FS = 32e6
PERIOD = 1 / FS
NOTCH = FS / 4
VCM = 0.40
VREFP = 0.75
VREFN = 0.05
FULL_SCALE = VREFP - VCM          # input amplitude per side at 0 dBFS
CODES = 32
RESET_CODE = 16
MODULATOR_FILES = ("spice/bunif_mod.spice",)
FDAC_TAP_OHMS = 250e3           # nominal; cancels in the DAC current ratio


SUPPLIES_TEXT = (
    "* supplies and references through their source impedance",
    "vvdd vdd 0 {vdd}",
    "vbench vdd_bench 0 {vdd}",
    f"vvcm vcm_source 0 {VCM}",
    "rvcm vcm_source vcm 50",
    f"vvrefp vrefp_source 0 {VREFP}",
    "rvrefp vrefp_source vrefp 50",
    f"vvrefn vrefn_source 0 {VREFN}",
    "rvrefn vrefn_source vrefn 50",
    "iibias vdd ibias 10u",
)


def code_params(code):
    return " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(5))


def testbench(code, amplitude=0.0, frequency=NOTCH + 160e3, clocked=True, osc=0, cal_mode=0,
              cal_bit_flip_ns=None, rst_release_ns=None, mode_on_ns=None, code_step=None, subcircuit="bunif_mod",
              burst=None):
    """Sources, loads and the modulator instance, as the IP sees them on a board.

    subcircuit names the modulator to instantiate, which must have Bunif's ports.
    burst = (start_s, stop_s, amplitude) adds the same tone, in phase, at that
    amplitude a side between the two instants.
    """
    rst_release_ns = 1.5 * PERIOD * 1e9 if rst_release_ns is None else rst_release_ns
    lines = [
        f".param {code_params(code)} osc_on={osc} cal_on={cal_mode}",
        "",
        *SUPPLIES_TEXT,
        "",
        "* differential input from 50 ohm",
    ]
    if amplitude and burst:
        # Two more sources in series, of opposite sign, carry the burst. A
        # sine source holds VO + VA sin(phase) before its delay, so each starts
        # with phase zero at a whole number of tone periods, where it is in
        # phase with the tone and both are at a zero crossing.
        start, stop, extra = burst
        if not 0 < start < stop or extra <= 0:
            raise ValueError(f"burst {burst} is not a positive amplitude between two instants in order")
        start, stop = (round(instant * frequency) / frequency for instant in (start, stop))
        lines += [
            f"vinp inp_tone 0 dc {VCM} ac 0.5 sin({VCM} {amplitude} {frequency} 0 0 0)",
            f"vinn inn_tone 0 dc {VCM} ac 0.5 180 sin({VCM} {-amplitude} {frequency} 0 0 0)",
            f"vburstp inp_burst inp_tone sin(0 {extra} {frequency} {start} 0 0)",
            f"vburstn inn_burst inn_tone sin(0 {-extra} {frequency} {start} 0 0)",
            f"vbackp inp_source inp_burst sin(0 {-extra} {frequency} {stop} 0 0)",
            f"vbackn inn_source inn_burst sin(0 {extra} {frequency} {stop} 0 0)",
        ]
    elif amplitude:
        lines += [
            f"vinp inp_source 0 dc {VCM} ac 0.5 sin({VCM} {amplitude} {frequency} 0 0 0)",
            f"vinn inn_source 0 dc {VCM} ac 0.5 180 sin({VCM} {-amplitude} {frequency} 0 0 0)",
        ]
    else:
        lines += [f"vinp inp_source 0 dc {VCM} ac 0.5", f"vinn inn_source 0 dc {VCM} ac 0.5 180"]
    lines += ["rinp inp_source inp 50", "rinn inn_source inn 50", "", "* clock through two buffers"]
    if clocked:
        half = PERIOD / 2
        lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {half} 100p 100p {half - 100e-12} {PERIOD})")
    else:
        lines.append("vclk clk_source 0 0")
    lines += [
        "rclk clk_source clk_in 50",
        "xclkbuf1 clk_mid clk_in vdd_bench 0 sg13g2_buf_1",
        "xclkbuf2 clk clk_mid vdd_bench 0 sg13g2_buf_1",
        "",
        "* control inputs from 50 ohm",
        f"vrst rst_source 0 pwl(0 0 {rst_release_ns}n 0 {rst_release_ns + 0.1}n {{vdd}})",
        "rrst rst_source rst_n 50",
    ]
    for bit in range(5):
        if code_step is None:
            lines.append(f"vd{bit} d{bit}_source 0 {{vdd*b{bit}}}")
        else:
            # step to a second code, as the search does
            after, step_ns = code_step
            lines.append(f"vd{bit} d{bit}_source 0 pwl(0 {{vdd*b{bit}}} {step_ns}n {{vdd*b{bit}}} "
                         f"{step_ns + 0.1}n {{vdd*{(after >> bit) & 1}}})")
        lines.append(f"rd{bit} d{bit}_source d{bit} 50")
    if mode_on_ns is None:
        lines += ["vosc osc_source 0 {vdd*osc_on}", "vcal cal_source 0 {vdd*cal_on}"]
    else:
        step = f"pwl(0 0 {mode_on_ns}n 0 {mode_on_ns + 0.1}n {{vdd}})"
        lines += [f"vosc osc_source 0 {step}", f"vcal cal_source 0 {step}"]
    lines += ["rosc osc_source osc 50", "rcal cal_source cal_mode 50"]
    if cal_bit_flip_ns is None:
        lines.append("vcalbit calbit_source 0 0")
    else:
        lines.append(f"vcalbit calbit_source 0 pwl(0 0 {cal_bit_flip_ns}n 0 {cal_bit_flip_ns + 0.1}n {{vdd}})")
    lines += [
        "rcalbit calbit_source cal_bit 50",
        "",
        "* device under test",
        f"xdut clk rst_n inp inn vrefp vrefn vcm ibias d0 d1 d2 d3 d4 osc cal_mode cal_bit dout vdd 0 {subcircuit}",
        "",
        "* next stage on dout",
        "xload dout_q dout_qn clk dout rst_n vdd_bench 0 sg13g2_dfrbp_1",
    ]
    return "\n".join(lines)


# Levels that the delay line holds on the DAC taps in reset: every Q low, every Q_N high
TAP_NETS = tuple(f"{name}{tap}" for name in ("t", "c") for tap in range(4))
TAP_BAR_NETS = tuple(f"{net}b" for net in TAP_NETS)
# Seed nodes left out: every nodeset costs a search of the whole matrix at each
# pinned Newton iteration, and these converge in step with their neighbours.
# The resistors' thermal nodes sit at 0 V, where every node starts, and the
# DAC strings' inner nodes are resistor joints. Leaving out their 680 of the
# 1,110 nodesets halved an operating point at tt with the same iterations.
UNSEEDED = re.compile(r".*\.dt|xdut\.xfc?dac\.rk?\d[pn]_\d+")


class Network(NamedTuple):
    """Where the clock-stopped network comes from: the top level, its delay line and the nets that the seed must hold."""
    path: str = MODULATOR_FILES[0]
    top: str = "bunif_mod"
    delay: str = "bunif_delay"
    tap_nets: tuple = TAP_NETS
    tap_bar_nets: tuple = TAP_BAR_NETS
    name: str = "bunif_stopped"
    seed_nodes: tuple = ("xdut.outp", "xdut.outn", "xdut.xp", "xdut.xn", "xdut.sp", "xdut.sn")
    unseeded: re.Pattern = UNSEEDED


BUNIF_NETWORK = Network()

# Skip gmin stepping, which on the drawn core can run for tens of minutes at
# ss_cold before it fails, so that the seed goes straight to source stepping.
STOPPED_OPTIONS = ".options method=gear reltol=1e-4 gminsteps=0"


def stopped_modulator(path=MODULATOR_FILES[0], network=BUNIF_NETWORK):
    """The modulator's own netlist without its delay line, whose tap nets become ports.

    Every other instance, the comparator and the wiring loads included, is
    kept in its place, so that the mismatch draws of the blocks ahead of the
    delay line stay those of the whole modulator. Other subcircuits that the
    file defines come along ahead of it.
    """
    text = (spice.ROOT / path).read_text()
    match = re.search(rf"^\.subckt\s+{network.top}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    delay = re.findall(rf"^xdelay\s.*\b{network.delay}\s*$", text, re.MULTILINE)
    if not match or len(delay) != 1 or not re.search(r"^\.ends\b", text, re.MULTILINE):
        raise spice.SimulationError(f"{path}: no {network.top} subcircuit with one delay line")
    body = text[match.end():text.index(".ends", match.end())].replace(delay[0], "")
    helpers = [block for block in re.findall(r"^\.subckt\s.*?^\.ends\b.*?$", text,
                                             re.MULTILINE | re.DOTALL | re.IGNORECASE)
               if block.split()[1] != network.top]
    nets = set()
    for line in body.splitlines():
        line = line.split(";")[0]
        if line.strip() and not line.lstrip().startswith("*"):
            nets.update(line.split()[1:])
    taps = network.tap_nets + network.tap_bar_nets
    missing = [net for net in taps if net not in nets]
    if missing:
        raise spice.SimulationError(f"{path}: the DACs do not read the taps " + ", ".join(missing))

    # Drop the ports that only the delay line used
    ports = [port for port in match.group(1).split() if port in nets]
    ports += list(taps)
    name = network.name
    return "\n".join(helpers + [f".subckt {name} {' '.join(ports)}", body.strip(), f".ends {name}"]), ports


def stopped_testbench(code, vdd, osc=0, cal_mode=0, seed=None, network=BUNIF_NETWORK):
    """The clock-stopped modulator without latches, from the same sources and loads as the testbench.

    The DAC taps sit at the levels that the delay line holds in reset. The
    comparator's SR latch is set to a decision with a nodeset, because with
    both of its inputs high the symmetric solution is metastable. Either
    decision gives the same response, because q reaches nothing else here.
    Node voltages in seed become nodesets too.
    """
    subcircuit, ports = stopped_modulator(network.path, network)
    levels = {net: 0.0 for net in network.tap_nets}
    levels.update({net: vdd for net in network.tap_bar_nets})
    lines = [
        subcircuit,
        "",
        f".param {code_params(code)} osc_on={osc} cal_on={cal_mode}",
        "",
        *SUPPLIES_TEXT,
        "",
        "* differential input from 50 ohm",
        f"vinp inp_source 0 dc {VCM} ac 0.5",
        f"vinn inn_source 0 dc {VCM} ac 0.5 180",
        "rinp inp_source inp 50",
        "rinn inn_source inn 50",
        "",
        "* stopped clock through two buffers",
        "vclk clk_source 0 0",
        "rclk clk_source clk_in 50",
        "xclkbuf1 clk_mid clk_in vdd_bench 0 sg13g2_buf_1",
        "xclkbuf2 clk clk_mid vdd_bench 0 sg13g2_buf_1",
        "",
        "* control inputs from 50 ohm",
    ]
    for bit in range(5):
        lines += [f"vd{bit} d{bit}_source 0 {{vdd*b{bit}}}", f"rd{bit} d{bit}_source d{bit} 50"]
    lines += ["vosc osc_source 0 {vdd*osc_on}", "vcal cal_source 0 {vdd*cal_on}",
              "rosc osc_source osc 50", "rcal cal_source cal_mode 50", "", "* delay line taps in reset"]
    lines += [f"vtap_{net} {net} 0 {levels[net]}" for net in network.tap_nets + network.tap_bar_nets]
    lines += ["", "* device under test", "xdut " + " ".join("0" if port == "vss" else port for port in ports)
              + f" {network.name}", "", "* starting point of every operating point",
              f".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}"]
    lines += [f".nodeset v({node})={voltage:.10g}" for node, voltage in sorted((seed or {}).items())]
    return "\n".join(lines)


def operating_point_seed(context, folder, network=BUNIF_NETWORK):
    """Node voltages of the network at code 0, with the oscillation cell off and on, to start every later operating point.

    From zero, Newton does not converge on this network, because the plates of
    the off trim units float on their switch junctions, and the operating
    point takes source stepping, about 480 iterations at tt. Set to the code 0
    solution, where every unit is off, Newton converges at any code: an on
    unit's plate follows its switch, and an off unit's plate is already in
    place. The cell's own bias nodes are far from their cell-off
    voltages once it is on, so it has a seed of its own.

    Source stepping scales the latch's nodesets with the supply and ends with
    the SR latch metastable (q and qb both near vdd/2). The inner nodes of its
    NAND stacks then start every later operating point far from a decided
    latch, which cost 13 of Newton's 20 iterations at every code. The cell-off
    seed is therefore settled once more by Newton with the latch decided,
    after which an operating point takes about 7 iterations.
    """
    vdd = context["vdd"]
    folder = pathlib.Path(folder)
    control = [".control", "option noinit", "op", "print all > seed.txt",
               f"alter vosc dc={vdd}", "op", "print all > seed_osc.txt", ".endc"]
    body = stopped_testbench(0, vdd, network=network) + f"\n{STOPPED_OPTIONS}\n" + "\n".join(control)
    # Keep a seed that ngspice finished by its transient method, because every
    # later operating point starts from it and must converge by Newton alone
    spice.run(spice.deck("network operating point seed", context, body), "seed", folder, accept_transient_op=True)
    seeds = {osc: read_seed(folder / name, network) for osc, name in ((0, "seed.txt"), (1, "seed_osc.txt"))}

    # Settle the cell-off seed with the latch decided
    control = [".control", "option noinit", "op"] + latch_check("settled")
    control += ["print all > seed_settled.txt", ".endc"]
    body = stopped_testbench(0, vdd, seed=seeds[0], network=network) + f"\n{STOPPED_OPTIONS}\n" + "\n".join(control)
    log = spice.run(spice.deck("network operating point seed, settled", context, body), "settled", folder)
    check_newton(log)
    check_latches(log, vdd, 1)
    seeds[0] = read_seed(folder / "seed_settled.txt", network)
    return seeds


def read_seed(path, network=BUNIF_NETWORK):
    """Node voltages of a printed operating point, less internal nodes, branch currents, the code inputs and UNSEEDED."""
    voltages = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
        if not match:
            raise spice.SimulationError(f"{path}:{number}: expected a node and its voltage")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError as error:
            raise spice.SimulationError(f"{path}:{number}: {value} is not a voltage") from error
        if not np.isfinite(value):
            raise spice.SimulationError(f"{path}:{number}: {name} is not finite")
        if ("#" in name or "(" in name or name in ("xdut.q", "xdut.qb") or re.fullmatch(r"d\d", name)
                or network.unseeded.fullmatch(name)):
            continue
        voltages[name] = value
    missing = [node for node in network.seed_nodes if node not in voltages]
    if missing:
        raise spice.SimulationError(f"{path}: no voltage at " + ", ".join(missing))
    return voltages


def latch_check(label):
    """Control lines that print the comparator's SR latch after an operating point."""
    return [f"echo \"latch {label} $&v(xdut.q) $&v(xdut.qb)\""]


STEPPING = re.compile(r"stepping|transient op", re.IGNORECASE)


def check_newton(log):
    """Fail if an operating point of the network needed stepping or a transient.

    From the seed, Newton alone converges, and it leaves the SR latch where
    its nodeset put it. Source stepping would also find a valid operating
    point, but one that can leave the latch metastable without a word.
    """
    lines = [line.strip() for line in log.splitlines() if STEPPING.search(line)]
    if lines:
        raise spice.SimulationError("an operating point of the clock-stopped network did not converge by Newton "
                                    f"from its seed ({lines[0]})")


def check_latches(log, vdd, count):
    """Fail unless the SR latch was printed count times, each time decided with both outputs within 10% of a rail."""
    states = re.findall(r"^latch (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
    if len(states) != count:
        raise spice.SimulationError(f"the comparator's SR latch was printed {len(states)} times, not {count}")
    for label, q, qb in states:
        try:
            q, qb = float(q), float(qb)
        except ValueError as error:
            raise spice.SimulationError(f"latch {label} printed {q} {qb}") from error
        if not (min(q, qb) < 0.1 * vdd and max(q, qb) > 0.9 * vdd):
            raise spice.SimulationError(f"the comparator's SR latch is undecided at {label} "
                                        f"(q {q:.3f} V, qb {qb:.3f} V)")


def ac_table(context, folder, codes=range(CODES), start=4e6, stop=16e6, points=241, osc=0, seed=None,
             network=BUNIF_NETWORK, outputs=None):
    """Resonator response from the input pins with the clock stopped, at every code.

    The network is the modulator without its delay line, whose flip-flops
    made the operating point need source stepping or a transient one. Every
    operating point starts from the seed and must leave the SR latch decided,
    and a transient operating point voids the run.

    With osc high the oscillation cell is on and cal_mode stays low, so the
    inputs still reach the resonator and its small-signal damping is read.
    The resonator is then unstable about its operating point, which Newton
    finds all the same.

    With outputs, a mapping of labels to differential node pairs, each pair's
    response is written to ac_LABEL_CODE.txt and the fits are left to the
    caller, which gets the responses by code and label.
    """
    vdd = context["vdd"]
    folder = pathlib.Path(folder)
    if seed is None:
        seed = operating_point_seed(context, folder / "seed", network)[osc]
    pairs = {"": ("xdut.outp", "xdut.outn")} if outputs is None else dict(outputs)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    if osc:
        control.append(f"alter vosc dc={vdd}")
    control += ["op"] + latch_check("start")
    for code in codes:
        # alter the code sources, because alterparam does not reach source values
        control += [f"alter vd{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(5)]
        control.append(f"ac lin {points} {start} {stop}")
        for label, (plus, minus) in pairs.items():
            suffix = f"_{label}" if label else ""
            control += [f"let vd{label} = v({plus}) - v({minus})", f"wrdata ac{suffix}_{code}.txt vd{label}"]
        control.append("destroy all")
    control.append(".endc")
    body = stopped_testbench(RESET_CODE, vdd, seed=seed, network=network) + f"\n{STOPPED_OPTIONS}\n" + "\n".join(control)
    log = spice.run(spice.deck("resonator ac table", context, body), "ac_table", folder)
    check_newton(log)
    check_latches(log, vdd, 1)
    if outputs is not None:
        return {code: {label: read_ac(folder / f"ac_{label}_{code}.txt") for label in pairs} for code in codes}
    table = {}
    for code in codes:
        frequency, response = read_ac(folder / f"ac_{code}.txt")
        table[code] = resonance(frequency, response)
    return table


def read_ac(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 3 or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def resonance(frequency, response, span=0.04):
    """Natural frequency and damping of the resonant pole pair of a sampled response.

    Near the peak the response is taken as (s + w) / (a s^2 + b s + c), with
    w the peak's angular frequency, and a, b, c complex, so that the pole
    pair comes from a least-squares fit over +-span around the peak. Negative
    damping (a right-half-plane pair) is read with its sign.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    if frequency.shape != response.shape or frequency.size < 8 or not np.all(np.isfinite(magnitude)):
        raise spice.SimulationError("AC response is short, mismatched or not finite")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise spice.SimulationError(f"resonance at the sweep edge ({frequency[peak] / 1e6:.3f} MHz)")

    # Fit the denominator over the points around the peak
    near = np.abs(frequency / frequency[peak] - 1) <= span
    if np.count_nonzero(near) < 5:
        raise spice.SimulationError("too few AC points around the resonance")
    scale = 2 * np.pi * frequency[peak]
    s = 1j * 2 * np.pi * frequency[near] / scale
    target = (s + 1) / response[near]
    matrix = np.column_stack([s ** 2, s, np.ones_like(s)])
    (a, b, c), *_ = np.linalg.lstsq(matrix, target, rcond=None)

    # Take the pole pair nearest the peak
    poles = np.roots([a, b, c])
    pole = poles[np.argmin(np.abs(poles - 1j))]
    natural = abs(pole)
    return {"notch_hz": natural * scale / (2 * np.pi), "zeta": -pole.real / natural}


def best_code(table):
    return min(table, key=lambda code: abs(table[code]["notch_hz"] - NOTCH))


def error_pct(notch_hz):
    return 100 * (notch_hz - NOTCH) / NOTCH


# Clocked runs take gear with a step cap of T/32. A relative tolerance of 1e-3
# halves the run time against 1e-4. The comparator decides within about 0.9 ns
# of the rising edge, so the default truncation-error tolerance steps through
# the decision without help. A run that stops is repeated with trtol=1, then at
# reltol=1e-4, then with the node and current tolerances ten times looser. The
# last attempt passes Bunif4's tone at ff_cold, which the first three stop at
# a rising edge of the clock source between cycles 34 and 45, where Newton then
# fails down to a 1e-21 s step (design notes, "Stops at the clock source's
# edge"). The 1 Tohm shunts give the trim banks' floating plates a DC path.
GEAR = (".options method=gear reltol=1e-3 gmin=1e-11 rshunt=1e12", 32)
GEAR_TRTOL = (".options method=gear reltol=1e-3 trtol=1 gmin=1e-11 rshunt=1e12", 32)
GEAR_TIGHT = (".options method=gear reltol=1e-4 gmin=1e-11 rshunt=1e12", 32)
GEAR_LOOSE = (".options method=gear reltol=1e-3 gmin=1e-11 rshunt=1e12 vntol=1e-5 abstol=1e-11", 32)
TRANSIENT_ATTEMPTS = (GEAR, GEAR_TRTOL, GEAR_TIGHT, GEAR_LOOSE)
# Bunif4's tone takes the looser tolerances second, because its ff_cold run
# meets the stop on plain gear, trtol=1 and reltol=1e-4 alike
FOURTH_ORDER_ATTEMPTS = (GEAR, GEAR_LOOSE, GEAR_TRTOL, GEAR_TIGHT)
# Bunif's tones first try trapezoidal integration with KLU and a T/8 cap, which
# took 0.63 of gear's time with every row of its eight runs met. It stopped
# Bunif4's tone at every corner, read the oscillation 0.1% low and moved
# make fit4's error from 3.32% to 3.65%, so the other runs keep gear.
# A tone that stops at the clock source's edge is repeated with xmu=0.45, which
# damps the trapezoidal rule a little and passed the stop of typical sample 4
# at the same cost a cycle.
TRAPEZOIDAL_ATTEMPTS = ((".options method=trap klu reltol=1e-3 gmin=1e-11 rshunt=1e12", 8),
                        (".options method=trap klu reltol=1e-3 gmin=1e-11 rshunt=1e12 xmu=0.45", 8)) + TRANSIENT_ATTEMPTS
SUPPLIES = {"vvdd": "vdd", "vvrefp": VREFP, "vvrefn": VREFN, "vvcm": VCM}


def tran_line(cycles, steps_per_period):
    """A transient over cycles periods with the step capped at one period over steps_per_period."""
    step = PERIOD / steps_per_period
    return f"tran {step / 4} {cycles * PERIOD} 0 {step}"


def transient(context, folder, name, code, cycles, saves=(), files=MODULATOR_FILES, attempts=TRANSIENT_ATTEMPTS,
               **stimulus):
    """Clocked run of the modulator; returns the saved vectors.

    files are the netlists above the signed-off cells, and a subcircuit in
    stimulus names the modulator among them.
    """
    vectors = ["v(dout)", "v(clk)"] + [f"i({source})" for source in SUPPLIES] + list(saves)
    before = ["option noinit", "save " + " ".join(vectors)]
    return run_transient(context, folder, name, testbench(code, **stimulus), before, [f"write {name}.raw"],
                         cycles + 2, files, attempts)


def run_transient(context, folder, name, bench_text, before, after, cycles, files=MODULATOR_FILES,
                  attempts=TRANSIENT_ATTEMPTS):
    """A transient of cycles periods between the control lines before and after, through the attempts given."""
    for attempt, (options, steps_per_period) in enumerate(attempts):
        control = [".control"] + list(before) + [tran_line(cycles, steps_per_period)] + list(after) + [".endc"]
        body = bench_text + f"\n{options}\n" + "\n".join(control)
        try:
            spice.run(spice.deck(f"modulator {name}", context, body, files), name, folder,
                      progress=(PERIOD, cycles))
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(attempts) - 1:
                raise
            print(f"{name}: timestep too small, repeating with {attempts[attempt + 1][0]} "
                  f"and a step cap of T/{attempts[attempt + 1][1]}", flush=True)
            continue
        return spice.read_raw(pathlib.Path(folder) / f"{name}.raw")


def decision_instants(vectors, vdd, cycles):
    """The rising clock edges at the comparator, from the clock pin itself."""
    time, clock = vectors["time"], vectors["v(clk)"]
    above = clock > vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[rising] + (vdd / 2 - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    if edges.size < cycles + 1:
        raise spice.SimulationError(f"{edges.size} clock edges for {cycles} cycles")
    return edges[: cycles + 1]


def bits(vectors, vdd, cycles):
    """Bit n is dout half a period after edge n+1, which the dout flop captured."""
    from . import measure
    edges = decision_instants(vectors, vdd, cycles)
    return measure.sample_bits(vectors["time"], vectors["v(dout)"], edges[1:] + PERIOD / 2, vdd / 2, 0.1 * vdd)


def power(vectors, vdd):
    from . import measure
    currents = {source: vectors[f"i({source})"] for source in SUPPLIES}
    voltages = {source: (vdd if level == "vdd" else level) for source, level in SUPPLIES.items()}
    return measure.power_mw(vectors["time"], currents, voltages, start=2 * PERIOD)


def oscillation(time, differential, start):
    """Frequency and amplitude of a steady oscillation after `start`, from its zero crossings."""
    keep = time >= start
    time, signal = time[keep], differential[keep]
    signal = signal - np.mean(signal)
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if rising.size < 10:
        raise spice.SimulationError(f"only {rising.size} oscillation periods after {start * 1e6:.2f} us")
    crossings = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    frequency = (rising.size - 1) / (crossings[-1] - crossings[0])
    amplitude = 0.5 * (np.max(signal) - np.min(signal))
    return frequency, amplitude


def envelope_start(time, differential, kick, final_amplitude, fraction=0.9):
    """Cycles from the kick until the envelope first reaches a fraction of the final amplitude."""
    after = time >= kick
    reached = np.nonzero(np.abs(differential[after] - np.mean(differential[after])) >= fraction * final_amplitude)[0]
    if reached.size == 0:
        raise spice.SimulationError("the oscillation never reached its final amplitude")
    return (time[after][reached[0]] - kick) / PERIOD
