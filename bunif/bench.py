# Modulator testbench shared by the command benches

import pathlib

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


def code_params(code):
    return " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(5))


def testbench(code, amplitude=0.0, frequency=NOTCH + 160e3, clocked=True, osc=0, cal_mode=0,
              cal_bit_flip_ns=None, rst_release_ns=None, mode_on_ns=None, code_step=None):
    """Sources, loads and the modulator instance, as the IP sees them on a board."""
    rst_release_ns = 1.5 * PERIOD * 1e9 if rst_release_ns is None else rst_release_ns
    lines = [
        f".param {code_params(code)} osc_on={osc} cal_on={cal_mode}",
        "",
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
        "",
        "* differential input from 50 ohm",
    ]
    if amplitude:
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
        "xdut clk rst_n inp inn vrefp vrefn vcm ibias d0 d1 d2 d3 d4 osc cal_mode cal_bit dout vdd 0 bunif_mod",
        "",
        "* next stage on dout",
        "xload dout_q dout_qn clk dout rst_n vdd_bench 0 sg13g2_dfrbp_1",
    ]
    return "\n".join(lines)


def ac_table(context, folder, codes=range(CODES), start=4e6, stop=16e6, points=241, osc=0):
    """Resonator response from the input pins with the clock stopped, at every code.

    With osc high the oscillation cell is on and cal_mode stays low, so the
    inputs still reach the resonator and its small-signal damping is read.
    The resonator is then unstable about its operating point, so a transient
    operating point would land somewhere on the growing oscillation, where the
    cell's pairs are switched. The operating point is therefore solved with
    the cell off first and then with it on, from that solution. Where that
    still needs a transient operating point, it only seeds the AC analysis's
    own operating point, which must then finish by source stepping, or the
    run is void.
    """
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    if osc:
        control += ["op", f"alter vosc dc={context['vdd']}", "op"]
    for code in codes:
        # alter the code sources, because alterparam does not reach source values
        control += [f"alter vd{bit} dc={context['vdd'] * ((code >> bit) & 1)}" for bit in range(5)]
        control += [
                    f"ac lin {points} {start} {stop}",
                    "let vd = v(xdut.outp) - v(xdut.outn)",
                    f"wrdata ac_{code}.txt vd", "destroy all"]
    control.append(".endc")
    # Skip gmin stepping, which on the drawn core can run for tens of minutes at
    # ss_cold before it fails, and go straight to source stepping.
    body = testbench(RESET_CODE, clocked=False) + "\n.options method=gear reltol=1e-4 gminsteps=0\n" + "\n".join(control)
    spice.run(spice.deck("resonator ac table", context, body, MODULATOR_FILES), "ac_table", folder,
              accept_transient_op="warm start" if osc else True)
    table = {}
    for code in codes:
        frequency, response = read_ac(pathlib.Path(folder) / f"ac_{code}.txt")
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


# A relative tolerance of 1e-3 halves the run time of the clocked transistor
# runs, whose figures need far less accuracy than that. The comparator decides
# within about 0.9 ns of the rising edge, so the default truncation-error
# tolerance steps through the decision without help. A run that still stops
# is repeated with trtol=1 and then at reltol=1e-4. The 1 Tohm shunts give the
# trim banks' floating plates a DC path.
TRANSIENT_OPTIONS = (".options method=gear reltol=1e-3 gmin=1e-11 rshunt=1e12",
                     ".options method=gear reltol=1e-3 trtol=1 gmin=1e-11 rshunt=1e12",
                     ".options method=gear reltol=1e-4 gmin=1e-11 rshunt=1e12")
SUPPLIES = {"vvdd": "vdd", "vvrefp": VREFP, "vvrefn": VREFN, "vvcm": VCM}


def transient(context, folder, name, code, cycles, saves=(), max_step=PERIOD / 32, **stimulus):
    """Clocked run of the modulator; returns the saved vectors."""
    stop = (cycles + 2) * PERIOD
    vectors = ["v(dout)", "v(clk)"] + [f"i({source})" for source in SUPPLIES] + list(saves)
    control = [".control", "option noinit", "save " + " ".join(vectors),
               f"tran {max_step / 4} {stop} 0 {max_step}", f"write {name}.raw", ".endc"]
    return run_transient(context, folder, name, testbench(code, **stimulus), control)


def run_transient(context, folder, name, bench_text, control):
    for attempt, options in enumerate(TRANSIENT_OPTIONS):
        body = bench_text + f"\n{options}\n" + "\n".join(control)
        try:
            spice.run(spice.deck(f"modulator {name}", context, body, MODULATOR_FILES), name, folder)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(TRANSIENT_OPTIONS) - 1:
                raise
            print(f"{name}: timestep too small, repeating with {TRANSIENT_OPTIONS[attempt + 1]}", flush=True)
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
