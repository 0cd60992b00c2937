# Bunif4 real-number model: parameters from block simulations, and runs in Icarus

import math
import pathlib
import re

import numpy as np

from . import bench, fit4, measure, model, spice

SOURCES = ("model/bunif4_model.sv", "rtl/bunif_cal.sv", "tb/bunif4_model_tb.sv")
TAPS = 7
SCALARS = ("res1_gain", "res1_zero", "res1_clip_v", "res2_gain", "res2_zero", "res2_clip_v", "k0", "k1",
           "f1_delay_ns", "f2_delay_ns", "zeta_osc", "osc_limit_v", "osc_shift", "comp_offset_v", "comp_noise_v",
           "input_noise_vrthz")
FULL_SCALE_V = 2 * bench.FULL_SCALE    # differential input amplitude at 0 dBFS

# Volts of each resonator's differential output per loop unit (x1 and x2 of
# the fitter's conventions) in the ideal parameters, so that both peak near
# 0.5 V at -6 dBFS, as the swing budget has it.
IDEAL_VOLTS_1 = 0.06
IDEAL_VOLTS_2 = 0.01
IDEAL_CLIP_V = 1.0


def names():
    """Every parameter the model reads, in the model's own order."""
    keys = list(SCALARS)
    keys += [f"f1_tap{tap}_v" for tap in range(TAPS)]
    keys += [f"f2_tap{tap}_v" for tap in range(TAPS)]
    keys += [f"fc_tap{tap}_v" for tap in range(TAPS)]
    for stem in ("res1_f0", "res1_zeta", "res2_f0", "res2_zeta"):
        keys += [f"{stem}_{code:02d}" for code in range(bench.CODES)]
    return keys


def write_parameters(parameters, path, note):
    return model.write_parameters(parameters, path, note, keys=names())


def read_parameters(path):
    return model.read_parameters(path, keys=names())


def compile_model(folder):
    return model.compile_model(folder, sources=SOURCES, name="bunif4_model")


def ideal_weights():
    """The ideal loop's ten weights from the fourth-order fitter, by name, and the fit's NTF error in %."""
    result = fit4.fit_weights(fit4.ideal_responses(64))
    return dict(zip(fit4.NAMES, result.weights)), result.error_pct


def ideal_parameters(weights=None, tuned_code=bench.RESET_CODE, step_pct=0.75, zeta=(0.0, 0.0)):
    """Model parameters of the ideal loop in volts.

    Resonator i's output is IDEAL_VOLTS_i times its loop value, and the
    input reaches resonator 1 with full scale FULL_SCALE_V. The fitter's
    resonators are -w (s + w) / (s^2 + w^2) and the model's are gain times
    w (s + zero w) / (s^2 + w^2), so resonator 2's gain is negative. Both resonators
    sit exactly at fs/4 on tuned_code, and each code above it lowers their
    natural frequency by step_pct, as added trim capacitance does.
    """
    if weights is None:
        weights, _ = ideal_weights()
    k2 = weights["k12"] / weights["k1"]
    parameters = {
        "res1_gain": IDEAL_VOLTS_1 / FULL_SCALE_V, "res1_zero": 1.0, "res1_clip_v": IDEAL_CLIP_V,
        "res2_gain": -IDEAL_VOLTS_2 / IDEAL_VOLTS_1, "res2_zero": 1.0, "res2_clip_v": IDEAL_CLIP_V,
        "k0": -weights["k0"] / IDEAL_VOLTS_1, "k1": -weights["k1"] / IDEAL_VOLTS_2,
        "f1_delay_ns": 0.0, "f2_delay_ns": 0.0,
        "zeta_osc": -0.03, "osc_limit_v": model.OSC_LIMIT_V, "osc_shift": 0.0,
        "comp_offset_v": 0.0, "comp_noise_v": 0.0, "input_noise_vrthz": 0.0,
    }
    for tap, weight in enumerate(fit4.F_TAPS):
        parameters[f"f1_tap{tap}_v"] = -FULL_SCALE_V * weight
        parameters[f"f2_tap{tap}_v"] = IDEAL_VOLTS_1 * k2 * weight
        parameters[f"fc_tap{tap}_v"] = -weights[f"fc{tap}"]
    for code in range(bench.CODES):
        for resonator in (1, 2):
            parameters[f"res{resonator}_f0_{code:02d}"] = bench.NOTCH * (1 - step_pct / 100 * (code - tuned_code))
            parameters[f"res{resonator}_zeta_{code:02d}"] = zeta[resonator - 1]
    return parameters


# Block simulations

NETWORK = bench.Network(
    path="spice/bunif4_mod.spice", top="bunif4_mod", delay="bunif_delay7",
    tap_nets=tuple(f"{bus}{tap}" for bus in "abc" for tap in range(TAPS)),
    tap_bar_nets=tuple(f"{bus}{tap}b" for bus in "abc" for tap in range(TAPS)),
    name="bunif4_stopped",
    seed_nodes=("xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n",
                "xdut.sp", "xdut.sn"),
    unseeded=re.compile(r".*\.dt|xdut\.xfc?dac\d?\.r(k|fc)?\d[pn]_\d+"))
OUTPUTS = {"x1": ("xdut.x1p", "xdut.x1n"), "x2": ("xdut.x2p", "xdut.x2n")}
FEEDBACK_TAPS = tuple(f"{bus}{tap}" for bus in "ab" for tap in range(TAPS))
PROBE_STEP_V = model.PROBE_STEP_V


def resonator_responses(responses):
    """Resonator 1 from the input pins, and resonator 2 as x2 over x1, from one code's AC responses.

    The ratio holds resonator 2 with R12 and the loading of resonator 1's
    output, and resonator 1's own poles cancel in it exactly, so no source
    need drive resonator 2 apart from the loop.
    """
    frequency, first = responses["x1"]
    frequency_2, second = responses["x2"]
    if frequency.shape != frequency_2.shape or not np.allclose(frequency, frequency_2):
        raise spice.SimulationError("the two resonators' AC sweeps do not share their frequencies")
    if np.any(np.abs(first) == 0):
        raise spice.SimulationError("resonator 1's response is zero in the sweep")
    return (frequency, first), (frequency, second / first)


def numerator(response, fitted, guard=0.02):
    """Signed gain and zero ratio of a resonator, fitted on its sweep less the points within guard of its notch.

    The resonance is narrower than the sweep's 50 kHz step (zeta f0 is 15 to
    40 kHz), so the pole fit is good to a small part of the peak's width, and
    near the peak that part alone left up to 21% of the peak as residual.
    Leaving out the three samples each side of the notch keeps the residual
    near 1% and moves the gain by under 0.1%.
    """
    frequency, values = response
    keep = np.abs(frequency / fitted["notch_hz"] - 1) > guard
    return model.resonator_numerator(frequency[keep], values[keep], fitted["notch_hz"], fitted["zeta"])


def fit_table(responses):
    """Natural frequency and damping of both resonators at every code."""
    table = {}
    for code, entry in responses.items():
        first, second = resonator_responses(entry)
        table[code] = {1: bench.resonance(*first), 2: bench.resonance(*second)}
    return table


def probe_deck(context, seed):
    """Operating points of the clock-stopped network with the input stepped, then each F1 and F2 tap set in turn."""
    vdd = context["vdd"]
    half = PROBE_STEP_V / 2

    def measure(label):
        return ["op", "let px1 = v(xdut.x1p) - v(xdut.x1n)", "let px2 = v(xdut.x2p) - v(xdut.x2n)",
                f"echo \"probe {label} $&px1 $&px2\""]

    control = [".control", "option noinit"] + measure("base") + bench.latch_check("base")
    control += [f"alter vinp dc={bench.VCM + half}", f"alter vinn dc={bench.VCM - half}"] + measure("input")
    control += [f"alter vinp dc={bench.VCM}", f"alter vinn dc={bench.VCM}"]
    for net in FEEDBACK_TAPS:
        control += [f"alter vtap_{net} dc={vdd}", f"alter vtap_{net}b dc=0"] + measure(net)
        control += [f"alter vtap_{net} dc=0", f"alter vtap_{net}b dc={vdd}"]
    body = bench.stopped_testbench(bench.RESET_CODE, vdd, seed=seed, network=NETWORK)
    return body + f"\n{bench.STOPPED_OPTIONS}\n" + "\n".join(control + [".endc"])


def summing_deck(context):
    """Operating points of a copy of the Fc DAC on its own references, with each tap set in turn and x1 and x2 stepped.

    The comparator's latch nodes follow the summing node, and stepping the
    Fc taps on the whole network sent one operating point to source
    stepping, so the summing network is read on a copy, as Bunif's Fc DAC is.
    """
    vdd = context["vdd"]
    half = PROBE_STEP_V / 2
    buses = " ".join(f"c{tap}" for tap in range(TAPS)) + " " + " ".join(f"c{tap}b" for tap in range(TAPS))
    lines = [f"vvdd vdd 0 {vdd}",
             f"vpvrefp pvrefp_source 0 {bench.VREFP}", "rpvrefp pvrefp_source pvrefp 50",
             f"vpvrefn pvrefn_source 0 {bench.VREFN}", "rpvrefn pvrefn_source pvrefn 50"]
    lines += [f"vx{node} x{node} 0 {bench.VCM}" for node in ("1p", "1n", "2p", "2n")]
    for tap in range(TAPS):
        lines += [f"vc{tap} c{tap} 0 0", f"vc{tap}b c{tap}b 0 {vdd}"]
    lines += [f"xcprobe {buses} x1p x1n x2p x2n sp sn pvrefp pvrefn vdd 0 bunif_fcdac7",
              bench.STOPPED_OPTIONS, ".control", "option noinit"]

    def measure(label):
        return ["op", "let psum = v(sp) - v(sn)", f"echo \"summing {label} $&psum\""]

    control = measure("base")
    for tap in range(TAPS):
        control += [f"alter vc{tap} dc={vdd}", f"alter vc{tap}b dc=0"] + measure(f"c{tap}")
        control += [f"alter vc{tap} dc=0", f"alter vc{tap}b dc={vdd}"]
    for resonator in (1, 2):
        control += [f"alter vx{resonator}p dc={bench.VCM + half}", f"alter vx{resonator}n dc={bench.VCM - half}"]
        control += measure(f"x{resonator}")
        control += [f"alter vx{resonator}p dc={bench.VCM}", f"alter vx{resonator}n dc={bench.VCM}"]
    return "\n".join(lines + control + [".endc"])


def read_probes(log, kind="probe", columns=2, labels=None):
    """The differential values that each probe operating point printed, by label."""
    labels = ("base", "input") + FEEDBACK_TAPS if labels is None else labels
    pattern = rf"^{kind} (\S+)" + r" (\S+)" * columns + r"\s*$"
    probes = {}
    for label, *values in re.findall(pattern, log, re.MULTILINE):
        try:
            probes[label] = np.array([float(value) for value in values])
        except ValueError as error:
            raise spice.SimulationError(f"{kind} {label} printed {values}") from error
        if not np.all(np.isfinite(probes[label])):
            raise spice.SimulationError(f"{kind} {label} printed {values}")
    missing = [label for label in labels if label not in probes]
    if missing:
        raise spice.SimulationError(f"{kind} runs missing: " + ", ".join(missing))
    return probes


SUMMING_LABELS = ("base", "x1", "x2") + tuple(f"c{tap}" for tap in range(TAPS))


def dac_parameters(probes, summing):
    """Tap weights and summing gains in the model's units from the probe operating points.

    Each resonator's DC gain is the same for every current into its virtual
    ground, so a tap's step at a resonator's output over the step that the
    resonator's own input gives is the tap's weight in that input's volts:
    the input pins for resonator 1, resonator 1's output through R12 for
    resonator 2.
    """
    base = probes["base"]
    input_x1, input_x2 = probes["input"] - base
    if not input_x1 or not input_x2:
        raise spice.SimulationError("the input step reached neither resonator output")
    input_gain = input_x1 / PROBE_STEP_V
    r12_gain = input_x2 / input_x1
    parameters = {}
    for tap in range(TAPS):
        parameters[f"f1_tap{tap}_v"] = (probes[f"a{tap}"][0] - base[0]) / 2 / input_gain
        parameters[f"f2_tap{tap}_v"] = (probes[f"b{tap}"][1] - base[1]) / 2 / r12_gain
        parameters[f"fc_tap{tap}_v"] = (summing[f"c{tap}"][0] - summing["base"][0]) / 2
    parameters["k0"] = (summing["x1"][0] - summing["base"][0]) / PROBE_STEP_V
    parameters["k1"] = (summing["x2"][0] - summing["base"][0]) / PROBE_STEP_V
    return parameters, {"input_gain": input_gain, "r12_gain": r12_gain}


def noise_density(context, folder, table_response, seed):
    """Input-referred noise density of resonator 1 around fs/4, from .noise on the clock-stopped network.

    ngspice's noise analysis has no periodic noise of a clocked circuit, so
    this is an estimate with the DACs parked, as Bunif's.
    """
    band = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)
    plus, minus = OUTPUTS["x1"]
    control = [".control", "option noinit", "op"] + bench.latch_check("noise")
    control += [f"noise v({plus}, {minus}) vinp lin 11 {band[0]} {band[1]}",
                "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"]
    body = bench.stopped_testbench(bench.RESET_CODE, context["vdd"], seed=seed, network=NETWORK)
    body += f"\n{bench.STOPPED_OPTIONS}\n" + "\n".join(control)
    log = spice.run(spice.deck("resonator 1 noise", context, body), "noise", folder)
    bench.check_newton(log)
    bench.check_latches(log, context["vdd"], 1)
    data = np.loadtxt(pathlib.Path(folder) / "noise.txt")
    if data.ndim != 2 or data.shape[0] < 5 or not np.all(np.isfinite(data)):
        raise spice.SimulationError("noise.txt holds no noise spectrum")
    frequency, response = table_response
    gain = np.interp(data[:, 0], frequency, np.abs(response))
    return float(np.sqrt(np.mean((data[:, 1] / gain) ** 2)))


def f2_scale(path=NETWORK.path):
    """The scale of the one F2 instance in the top level, or in a deck that copies it."""
    scales = re.findall(r"^xfdac2\s.*\bbunif_fdac7\b.*\bscale=(\S+)", (spice.ROOT / path).read_text(), re.MULTILINE)
    if len(scales) != 1:
        raise spice.SimulationError(f"{path}: {len(scales)} xfdac2 instances of bunif_fdac7 with a scale, not one")
    try:
        return float(scales[0])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: F2 scale {scales[0]} is not a number") from error


def tap_delay_deck(context, cycles, scale):
    """The delay line alone, loaded by copies of F1, F2 and the Fc DAC, with one step of the bit at q."""
    vdd = context["vdd"]
    period = bench.PERIOD
    step = 1.5 * period + 2e-9
    buses = {bus: " ".join(f"{bus}{tap}" for tap in range(TAPS)) + " " + " ".join(f"{bus}{tap}b" for tap in range(TAPS))
             for bus in "abc"}
    lines = [
        f"vvdd vdd 0 {vdd}",
        f"vclk clk_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
        "rclk clk_source clk_in 50",
        "xclkbuf1 clk_mid clk_in vdd 0 sg13g2_buf_1",
        "xclkbuf2 clk clk_mid vdd 0 sg13g2_buf_1",
        f"vrst rst_source 0 pwl(0 0 {period * 1e9}n 0 {period * 1e9 + 0.1}n {vdd})",
        "rrst rst_source rst_n 50",
        f"vq q 0 pwl(0 0 {step} 0 {step + 100e-12} {vdd})",
        f"vqb qb 0 pwl(0 {vdd} {step} {vdd} {step + 100e-12} 0)",
        "vcal cal_mode 0 0", "vcalbit cal_bit 0 0",
        f"xdelay clk rst_n q qb cal_mode cal_bit dout {buses['a']} {buses['b']} {buses['c']} vdd 0 bunif_delay7",
        "xload dout_q dout_qn clk dout rst_n vdd 0 sg13g2_dfrbp_1",
        f"vpvrefp pvrefp_source 0 {bench.VREFP}", "rpvrefp pvrefp_source pvrefp 50",
        f"vpvrefn pvrefn_source 0 {bench.VREFN}", "rpvrefn pvrefn_source pvrefn 50",
        f"vfvcm fvcm 0 {bench.VCM}",
        "vf1p f1p fvcm 0", "vf1n f1n fvcm 0", "vf2p f2p fvcm 0", "vf2n f2n fvcm 0",
        f"vcx1p cx1p 0 {bench.VCM}", f"vcx1n cx1n 0 {bench.VCM}", f"vcx2p cx2p 0 {bench.VCM}", f"vcx2n cx2n 0 {bench.VCM}",
        f"xf1probe {buses['a']} f1p f1n pvrefp pvrefn vdd 0 bunif_fdac7 scale=1",
        f"xf2probe {buses['b']} f2p f2n pvrefp pvrefn vdd 0 bunif_fdac7 scale={scale}",
        f"xcprobe {buses['c']} cx1p cx1n cx2p cx2n csp csn pvrefp pvrefn vdd 0 bunif_fcdac7",
    ]
    # Hold the step to 0.25 ns over each tap current's rise after both clock
    # edges, as Bunif's tap delay run does, so that the solver's own step
    # control does not move the midpoint.
    for edge, offset in (("r", period / 2), ("f", period)):
        for index in range(4):
            lines += [f"vbreak{edge}{index} break{edge}{index} 0 pulse(0 1 {offset + (index - 0.25) * 1e-9} 0.25n 0.25n "
                      f"0.25n {period})", f"rbreak{edge}{index} break{edge}{index} 0 1k"]
    lines += [".options method=gear reltol=1e-3",
              ".control", "option noinit", "save v(clk) i(vf1p) i(vf2p)",
              f"tran 100p {cycles * period} 0 1n", "write delay.raw", ".endc"]
    return "\n".join(lines)


def tap_delays(context, folder, cycles=11):
    """Median delays from the falling clock edge to F1's current steps and from the rising edge to F2's."""
    deck = tap_delay_deck(context, cycles, f2_scale())
    spice.run(spice.deck("model tap delays", context, deck), "delay", folder)
    vectors = spice.read_raw(pathlib.Path(folder) / "delay.raw")
    vdd = context["vdd"]
    falling = model.edge_to_step_delay(vectors["time"], vdd - vectors["v(clk)"], vectors["i(vf1p)"], vdd / 2)
    rising = model.edge_to_step_delay(vectors["time"], vectors["v(clk)"], vectors["i(vf2p)"], vdd / 2)
    return falling, rising


def clip_deck(context, span=0.8, steps=80):
    """One core at the top code, its op-amp driven into both output limits through its virtual grounds.

    A floating source drives up to 0.2 mA in and out of the two virtual
    grounds, several times what the feedback network can return inside the
    op-amp's swing, and leaves their common mode to the core.
    """
    vdd = context["vdd"]
    lines = [f"vvdd vdd 0 {vdd}", f"vvcm vcm_source 0 {bench.VCM}", "rvcm vcm_source vcm 50", "iibias vdd ibias 10u",
             "vosc osc 0 0", "vdrive drivep driven 0", "rdrivep drivep xp 1k", "rdriven driven xn 1k"]
    lines += [f"vd{bit} d{bit} 0 {vdd}" for bit in range(5)]
    lines += ["xcore xp xn xp xn outp outn vcm ibias d0 d1 d2 d3 d4 osc vdd 0 bunif_res",
              ".options method=gear reltol=1e-4 rshunt=1e12",
              ".control", "option noinit",
              f"dc vdrive {-span / 2} {span / 2} {span / steps}",
              "let out = v(outp) - v(outn)", "wrdata clip.txt out", ".endc"]
    return "\n".join(lines)


def clip_level(context, folder):
    """The smaller of the two differential output limits of the core."""
    spice.run(spice.deck("resonator output clipping", context, clip_deck(context)), "clip", folder)
    data = np.loadtxt(pathlib.Path(folder) / "clip.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise spice.SimulationError("clip.txt holds no sweep")
    return read_clip(data[:, 0], data[:, 1])


def read_clip(drive, output, knee=0.05):
    """The smaller output at the two knees of a sweep through both limits.

    Past each knee the output creeps on (the slope is about 1% of the
    linear one), and with twice the drive the virtual grounds leave the
    op-amp's input range and the outputs run to the rails, so the limit is
    read where the slope first falls under `knee` of the slope at the centre.
    """
    drive, output = np.asarray(drive, dtype=float), np.asarray(output, dtype=float)
    if drive.size < 20 or drive.shape != output.shape or not np.all(np.isfinite(output)):
        raise spice.SimulationError("the clipping sweep is short or not finite")
    slope = np.gradient(output, drive)
    centre = int(np.argmin(np.abs(drive)))
    if slope[centre] <= 0:
        raise spice.SimulationError("the core's output does not follow the drive at the centre of the sweep")
    limits = []
    for side in (range(centre, drive.size), range(centre, -1, -1)):
        flat = [index for index in side if slope[index] < knee * slope[centre]]
        if not flat:
            raise spice.SimulationError("the clipping sweep did not reach both limits")
        limits.append(abs(output[flat[0]]))
    return min(limits)


def worst_damping(table, resonator):
    """The code and signed damping of largest magnitude of one resonator over a fit table's codes."""
    try:
        zeta = {code: entry[resonator]["zeta"] for code, entry in table.items()}
    except (AttributeError, KeyError, TypeError) as error:
        raise measure.MeasurementError(f"the fit table has no damping of resonator {resonator}") from error
    return measure.worst(zeta, "abs")


def best_code(table):
    """The code whose worse notch error of the two resonators is smallest."""
    return min(table, key=lambda code: max(abs(bench.error_pct(table[code][resonator]["notch_hz"]))
                                           for resonator in (1, 2)))


def simulate_block_parameters(context, folder):
    """Every model parameter from simulations of the corner's blocks, in the bench's own folder."""
    folder = pathlib.Path(folder)
    clock = model.Stopwatch()
    parameters = {}

    # Solve the clock-stopped network once from zero, with the oscillation cell off and on
    seeds = bench.operating_point_seed(context, folder / "seed", NETWORK)
    clock.lap("operating point seed")

    # Pole-fit both resonators at every code
    responses = bench.ac_table(context, folder / "ac", seed=seeds[0], network=NETWORK, outputs=OUTPUTS)
    table = fit_table(responses)
    for code, entry in table.items():
        for resonator in (1, 2):
            parameters[f"res{resonator}_f0_{code:02d}"] = entry[resonator]["notch_hz"]
            parameters[f"res{resonator}_zeta_{code:02d}"] = entry[resonator]["zeta"]
    first, second = resonator_responses(responses[bench.RESET_CODE])
    for resonator, response in ((1, first), (2, second)):
        gain, zero = numerator(response, table[bench.RESET_CODE][resonator])
        parameters[f"res{resonator}_gain"], parameters[f"res{resonator}_zero"] = gain, zero
    clock.lap("ac table")

    # Add the oscillation cell's damping on resonator 2 at the reset code
    oscillating = bench.ac_table(context, folder / "ac_osc", codes=[bench.RESET_CODE], osc=1, seed=seeds[1],
                                network=NETWORK, outputs=OUTPUTS)
    _, second_osc = resonator_responses(oscillating[bench.RESET_CODE])
    parameters["zeta_osc"] = bench.resonance(*second_osc)["zeta"] - table[bench.RESET_CODE][2]["zeta"]
    parameters["osc_limit_v"] = model.OSC_LIMIT_V
    parameters["osc_shift"] = 0.0
    clock.lap("ac table with osc high")

    # Read F1, F2, Rin and R12 on the network, and the summing network on a copy
    log = spice.run(spice.deck("model probes", context, probe_deck(context, seeds[0])), "probes", folder / "probes")
    bench.check_newton(log)
    bench.check_latches(log, context["vdd"], 1)
    summing_log = spice.run(spice.deck("model summing probes", context, summing_deck(context)), "summing",
                            folder / "summing")
    taps, gains = dac_parameters(read_probes(log), read_probes(summing_log, "summing", 1, SUMMING_LABELS))
    parameters.update(taps)
    print(f"block simulations: input to x1 {gains['input_gain']:+.4f} V/V, x1 to x2 {gains['r12_gain']:+.4f} V/V at DC",
          flush=True)
    clock.lap("probes")

    # Estimate the noise, the tap delays, the comparator offset and the clipping
    parameters["input_noise_vrthz"] = noise_density(context, folder / "noise", first, seeds[0])
    clock.lap("noise")
    falling, rising = tap_delays(context, folder / "delay")
    parameters["f1_delay_ns"], parameters["f2_delay_ns"] = 1e9 * falling, 1e9 * rising
    clock.lap("tap delays")
    # The model adds its offset to the decision, so the input offset enters with its sign turned
    parameters["comp_offset_v"] = -model.comparator_offset(context, folder / "offset")
    clock.lap("comparator offset")
    parameters["comp_noise_v"] = 0.0
    parameters["res1_clip_v"] = parameters["res2_clip_v"] = clip_level(context, folder / "clip")
    clock.lap("clipping")
    clock.total("block simulations")
    return table, parameters


def calibrated(context, folder):
    """Block parameters, the engine on the model from reset, and both cores' notch at the code found.

    Returns the AC table, the parameters, the parameter file, the model image
    and the figures that the `model4` and `calibration4` benches print.
    """
    folder = pathlib.Path(folder)
    table, parameters = simulate_block_parameters(context, folder / "blocks")
    for code in sorted(table):
        first, second = table[code][1], table[code][2]
        print(f"code {code:2d}: resonator 1 {first['notch_hz'] / 1e6:.4f} MHz, zeta {first['zeta']:+.5f}; "
              f"resonator 2 {second['notch_hz'] / 1e6:.4f} MHz, zeta {second['zeta']:+.5f}", flush=True)
    worst = {resonator: worst_damping(table, resonator) for resonator in (1, 2)}
    for resonator, (worst_code, zeta) in worst.items():
        print(f"resonator {resonator}: worst damping {zeta:+.5f} at code {worst_code}", flush=True)
    parameters_path = write_parameters(parameters, folder / "model.params",
                                       f"block simulations at {context['corner']} {context['seed']}".strip())
    image = compile_model(folder / "image")

    # Calibrate from reset
    code, cycles, error = model.calibrate(image, folder / "calibrate", parameters_path)
    print(f"calibration: code {code} after {cycles} cycles, error flag {error}", flush=True)
    if error:
        raise model.ModelError("the engine found no usable oscillation on the model")

    # Judge the code found on both cores' AC
    best = best_code(table)
    figures = {"calibrated_code": str(code), "best_code": str(best), "step_error": str(abs(code - best)),
               "cycles": str(cycles)}
    for resonator in (1, 2):
        notch = bench.error_pct(table[code][resonator]["notch_hz"])
        figures[f"notch{resonator}_error_pct"] = f"{abs(notch):.3f}"
        figures[f"notch{resonator}_signed_pct"] = f"{notch:.3f}"
        figures[f"zeta{resonator}"] = f"{table[code][resonator]['zeta']:.5f}"
    for resonator, (worst_code, zeta) in worst.items():
        figures[f"zeta{resonator}_worst"] = f"{zeta:.5f}"
        figures[f"zeta{resonator}_worst_code"] = str(worst_code)
    return table, parameters, parameters_path, image, code, figures


def read_envelope(path, cycles):
    """Each resonator's peak output in every clock cycle, from the model testbench's envelope file."""
    try:
        envelope = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise model.ModelError(f"envelope file {path} is missing or garbled") from error
    if envelope.shape != (cycles, 2) or not np.all(np.isfinite(envelope)) or np.any(envelope < 0):
        raise model.ModelError(f"envelope file {path} holds no {cycles} rows of two peaks")
    if np.any(envelope.max(axis=0) <= 0):
        raise model.ModelError(f"envelope file {path} shows a resonator that never moved")
    return envelope


# Overload: a resonator is back within its -6 dBFS swing when the median of its
# envelope (the peak over each four-cycle period of fs/4) over the 256 cycles
# that start 256 cycles after the burst is under the peak of the clean record
# before the burst. Peak against peak would be a coin toss for a loop that has
# recovered, because every 256-cycle window of a clean record reaches 98 to 99%
# of its peak; a loop that stays overloaded sits at its clipping level, 1.6 to
# 2 times the clean peak. The model4 bench and the transistor run both use it.
OVERLOAD_RECOVERY = 256
ENVELOPE_PERIOD = 4


def envelope_median(peaks, period_cycles=ENVELOPE_PERIOD):
    """Median over a window of each column's envelope, the peak over every period of period_cycles cycles.

    peaks holds a peak a cycle in each column, as read_envelope gives them;
    the window must hold whole periods.
    """
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 2 or peaks.shape[0] == 0 or peaks.shape[0] % period_cycles:
        raise model.ModelError(f"an envelope window of {peaks.shape[0] if peaks.ndim else 0} cycles "
                               f"is no whole number of {period_cycles}-cycle periods")
    periods = peaks.reshape(-1, period_cycles, peaks.shape[1]).max(axis=1)
    return np.median(periods, axis=0)


def recovered_envelope(peaks, stop):
    """Each column's median envelope over the held window after a burst that ends at cycle stop."""
    first = stop + OVERLOAD_RECOVERY
    if first + OVERLOAD_RECOVERY > len(peaks):
        raise model.ModelError(f"{len(peaks)} cycles end before the held window of a burst ending at {stop}")
    return envelope_median(peaks[first:first + OVERLOAD_RECOVERY])
