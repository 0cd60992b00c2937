# Real-number model: parameters from block simulations, and runs in Icarus

import math
import pathlib
import re
import shutil
import subprocess
import time

import numpy as np

from . import bench, spice

ROOT = spice.ROOT
SOURCES = ("model/bunif_model.sv", "rtl/bunif_cal.sv", "tb/bunif_model_tb.sv")
TAPS = 4
SCALARS = ("res_gain", "res_zero", "k0", "zeta_osc", "osc_limit_v", "comp_offset_v", "comp_noise_v", "input_noise_vrthz",
           "tap_delay_ns", "osc_shift")
# Eight tone offsets inside fs/4 +- 250 kHz, each on a bin of a 16,384-point record
BIN_HZ = bench.FS / 16384
OFFSETS_HZ = tuple(sign * count * BIN_HZ for count in (112, 80, 48, 16) for sign in (-1, 1))
# The op-amp's output swing budget in oscillation mode sets the limiting level,
# 0.2 V a side, because no block simulation gives it short of a transient.
OSC_LIMIT_V = 0.4
PROBE_STEP_V = 0.1


class ModelError(RuntimeError):
    pass


def names():
    """Every parameter the model reads."""
    keys = [f"f0_{code:02d}" for code in range(bench.CODES)] + [f"zeta_{code:02d}" for code in range(bench.CODES)]
    keys += [f"fdac_tap{tap}_v" for tap in range(TAPS)] + [f"fc_tap{tap}_v" for tap in range(TAPS)]
    return keys + list(SCALARS)


def write_parameters(parameters, path, note, keys=None):
    keys = names() if keys is None else list(keys)
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise ModelError("model parameters missing: " + ", ".join(missing))
    bad = [key for key in keys if not math.isfinite(parameters[key])]
    if bad:
        raise ModelError("model parameters not finite: " + ", ".join(bad))
    path = pathlib.Path(path)
    path.with_suffix(".txt").write_text(note + "\n")
    path.write_text("".join(f"{key} {parameters[key]:.9e}\n" for key in keys))
    return path


def read_parameters(path, keys=None):
    keys = names() if keys is None else list(keys)
    parameters = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {fields[1]} is not a number") from error
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise ModelError(f"{path}: missing " + ", ".join(missing))
    return parameters


def resonator_numerator(frequency, response, notch_hz, zeta):
    """Signed gain A and zero ratio k of A w0 (s + k w0) / (s^2 + 2 zeta w0 s + w0^2), fitted to a response.

    The pole pair is the one the pole fit found, so the numerator follows by
    linear least squares over the whole sweep. The zero sits above w0 on the
    drawn core, because the Q-tuning skew and the op-amp turn the residue.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 8 or not np.all(np.isfinite(response)):
        raise spice.SimulationError("AC response is short, mismatched or not finite")
    w0 = 2 * np.pi * notch_hz
    s = 2j * np.pi * frequency
    target = response * (s * s + 2 * zeta * w0 * s + w0 * w0) / w0
    basis = np.column_stack([s, w0 * np.ones_like(s)])
    matrix = np.vstack([basis.real, basis.imag])
    (gain, product), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    if not np.isfinite(gain) or gain == 0:
        raise spice.SimulationError("the resonator response has no numerator gain")
    fitted = gain * w0 * (s + product / gain * w0) / (s * s + 2 * zeta * w0 * s + w0 * w0)
    error = np.max(np.abs(fitted - response)) / np.max(np.abs(response))
    if error > 0.15:
        raise spice.SimulationError(f"the resonator response does not fit its form ({100 * error:.1f}% of its peak)")
    return float(gain), float(product / gain)


def probe_deck(context):
    """Operating points of a copy of each DAC on its own references, with each tap set in turn and k0 stepped.

    The copies stand alone, so that in a mismatch sample the taps carry the
    copies' own draws and their operating points need none of the network's.
    """
    vdd = context["vdd"]
    lines = ["vvdd vdd 0 {vdd}",
             f"vpvrefp pvrefp_source 0 {bench.VREFP}", "rpvrefp pvrefp_source pvrefp 50",
             f"vpvrefn pvrefn_source 0 {bench.VREFN}", "rpvrefn pvrefn_source pvrefn 50",
             f"vfvcm fvcm 0 {bench.VCM}", "vfxp fxp fvcm 0", "vfxn fxn fvcm 0",
             f"vcop cop 0 {bench.VCM}", f"vcon con 0 {bench.VCM}"]
    for tap in range(TAPS):
        lines += [f"vpt{tap} pt{tap} 0 0", f"vpt{tap}b pt{tap}b 0 {vdd}"]
    taps = " ".join(f"pt{tap}" for tap in range(TAPS)) + " " + " ".join(f"pt{tap}b" for tap in range(TAPS))
    lines += [f"xfprobe {taps} fxp fxn pvrefp pvrefn vdd 0 bunif_fdac",
              f"xcprobe {taps} cop con csp csn pvrefp pvrefn vdd 0 bunif_fcdac",
              bench.STOPPED_OPTIONS, ".control", "option noinit"]

    def measure(label):
        return ["op", f"let f_{label} = i(vfxp) - i(vfxn)", f"let c_{label} = v(csp) - v(csn)",
                f"echo \"probe {label} $&f_{label} $&c_{label}\""]

    control = measure("base")
    for tap in range(TAPS):
        control += [f"alter vpt{tap} dc={vdd}", f"alter vpt{tap}b dc=0"] + measure(f"tap{tap}")
        control += [f"alter vpt{tap} dc=0", f"alter vpt{tap}b dc={vdd}"]
    half = PROBE_STEP_V / 2
    control += [f"alter vcop dc={bench.VCM + half}", f"alter vcon dc={bench.VCM - half}"] + measure("step")
    return "\n".join(lines + control + [".endc"])


def input_deck(context, seed=None):
    """Operating points of the clock-stopped network with the inputs at vcm and stepped, for the current through Rin."""
    vdd = context["vdd"]
    half = PROBE_STEP_V / 2
    control = [".control", "option noinit", "op", "echo \"input base $&i(vinp) $&i(vinn)\""]
    control += bench.latch_check("base")
    control += [f"alter vinp dc={bench.VCM + half}", f"alter vinn dc={bench.VCM - half}", "op",
                "echo \"input step $&i(vinp) $&i(vinn)\"", ".endc"]
    body = bench.stopped_testbench(bench.RESET_CODE, vdd, seed=seed)
    return body + f"\n{bench.STOPPED_OPTIONS}\n" + "\n".join(control)


def read_probes(log):
    """F DAC current and Fc DAC output of each probe operating point."""
    probes = {}
    for label, *values in re.findall(r"^probe (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        try:
            probes[label] = tuple(float(value) for value in values)
        except ValueError as error:
            raise spice.SimulationError(f"probe {label} printed {values}") from error
        if not all(math.isfinite(value) for value in probes[label]):
            raise spice.SimulationError(f"probe {label} printed {values}")
    expected = ["base", "step"] + [f"tap{tap}" for tap in range(TAPS)]
    missing = [label for label in expected if label not in probes]
    if missing:
        raise spice.SimulationError("probe runs missing: " + ", ".join(missing))
    return probes


def read_inputs(log):
    """Differential input current of the network with the inputs at vcm and stepped."""
    inputs = {}
    for label, positive, negative in re.findall(r"^input (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        try:
            inputs[label] = float(positive) - float(negative)
        except ValueError as error:
            raise spice.SimulationError(f"input {label} printed {positive} {negative}") from error
        if not math.isfinite(inputs[label]):
            raise spice.SimulationError(f"input {label} printed {positive} {negative}")
    missing = [label for label in ("base", "step") if label not in inputs]
    if missing:
        raise spice.SimulationError("input runs missing: " + ", ".join(missing))
    return inputs


def dac_parameters(probes, inputs):
    """Tap weights in the model's units from the probe and input operating points."""
    base_f, base_c = probes["base"]
    _, step_c = probes["step"]
    input_per_volt = (inputs["step"] - inputs["base"]) / PROBE_STEP_V
    if not input_per_volt:
        raise spice.SimulationError("no input current through Rin")
    parameters = {"k0": (step_c - base_c) / PROBE_STEP_V}
    for tap in range(TAPS):
        tap_f, tap_c = probes[f"tap{tap}"]
        parameters[f"fdac_tap{tap}_v"] = (tap_f - base_f) / 2 / input_per_volt
        parameters[f"fc_tap{tap}_v"] = (tap_c - base_c) / 2
    return parameters


def noise_density(context, folder, table_response, seed=None):
    """Input-referred noise density of the resonator around fs/4, from .noise on the clock-stopped network.

    ngspice's noise analysis has no periodic noise of a clocked circuit, so this
    is an estimate of the resonator's own noise with the DACs parked.
    """
    band = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)
    control = [".control", "option noinit", "op"] + bench.latch_check("noise")
    control += [f"noise v(xdut.outp, xdut.outn) vinp lin 11 {band[0]} {band[1]}",
                "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc"]
    body = bench.stopped_testbench(bench.RESET_CODE, context["vdd"], seed=seed)
    body += f"\n{bench.STOPPED_OPTIONS}\n" + "\n".join(control)
    log = spice.run(spice.deck("resonator noise", context, body), "noise", folder)
    bench.check_newton(log)
    bench.check_latches(log, context["vdd"], 1)
    data = np.loadtxt(pathlib.Path(folder) / "noise.txt")
    if data.ndim != 2 or data.shape[0] < 5 or not np.all(np.isfinite(data)):
        raise spice.SimulationError("noise.txt holds no noise spectrum")
    frequency, response = table_response
    gain = np.interp(data[:, 0], frequency, np.abs(response))
    return float(np.sqrt(np.mean((data[:, 1] / gain) ** 2)))


def tap_delay_deck(context, cycles):
    """The delay line alone, loaded by both DACs, with one step of the bit at q."""
    vdd = context["vdd"]
    period = bench.PERIOD
    # q steps 2 ns after a rising edge, as the SR latch does, and reaches the
    # four F taps on four later edges
    step = 1.5 * period + 2e-9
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
        "xdelay clk rst_n q qb cal_mode cal_bit dout t0 t1 t2 t3 t0b t1b t2b t3b c0 c1 c2 c3 c0b c1b c2b c3b vdd 0 bunif_delay",
        "xload dout_q dout_qn clk dout rst_n vdd 0 sg13g2_dfrbp_1",
        f"vpvrefp pvrefp_source 0 {bench.VREFP}", "rpvrefp pvrefp_source pvrefp 50",
        f"vpvrefn pvrefn_source 0 {bench.VREFN}", "rpvrefn pvrefn_source pvrefn 50",
        f"vfvcm fvcm 0 {bench.VCM}", "vfxp fxp fvcm 0", "vfxn fxn fvcm 0",
        f"vcop cop 0 {bench.VCM}", f"vcon con 0 {bench.VCM}",
        "xfprobe t0 t1 t2 t3 t0b t1b t2b t3b fxp fxn pvrefp pvrefn vdd 0 bunif_fdac",
        "xcprobe c0 c1 c2 c3 c0b c1b c2b c3b cop con csp csn pvrefp pvrefn vdd 0 bunif_fcdac",
    ]
    # Hold the step to 0.25 ns from just before each rising edge until the
    # DAC current has settled. The current's RC rise is where the delay is
    # read, and there the solver's own control at reltol=1e-3 put the midpoint
    # about 0.1 ns late. The sources drive only their own resistors.
    for index in range(4):
        lines += [f"vbreak{index} break{index} 0 pulse(0 1 {period / 2 + (index - 0.25) * 1e-9} 0.25n 0.25n 0.25n {period})",
                  f"rbreak{index} break{index} 0 1k"]
    lines += [".options method=gear reltol=1e-3",
              ".control", "option noinit", "save v(clk) i(vfxp)",
              f"tran 100p {cycles * period} 0 1n", "write delay.raw", ".endc"]
    return "\n".join(lines)


def tap_delay(context, folder, cycles=7):
    """Median delay from a rising clock edge to the midpoint of each F tap's current step.

    The F current steps on every second edge from the third, so seven cycles
    hold the three steps that the median needs.
    """
    spice.run(spice.deck("model tap delay", context, tap_delay_deck(context, cycles)), "delay", folder)
    vectors = spice.read_raw(pathlib.Path(folder) / "delay.raw")
    return edge_to_step_delay(vectors["time"], vectors["v(clk)"], vectors["i(vfxp)"], context["vdd"] / 2)


def edge_to_step_delay(time, clock, current, threshold, before=1e-9, after=10e-9):
    """Median time from a rising clock crossing to the midpoint of the current step that follows it.

    An edge counts when the current moves by more than half the largest such
    move between `before` ahead of the edge and `after` behind it.
    """
    time, clock, current = (np.asarray(vector, dtype=float) for vector in (time, clock, current))
    above = clock > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[rising] + (threshold - clock[rising]) * (time[rising + 1] - time[rising]) / (clock[rising + 1] - clock[rising])
    edges = edges[(edges - before > time[0]) & (edges + after < time[-1])]
    levels_before = np.interp(edges - before, time, current)
    levels_after = np.interp(edges + after, time, current)
    moves = np.abs(levels_after - levels_before)
    if edges.size == 0 or np.max(moves) <= 0:
        raise spice.SimulationError("the F DAC current never stepped")
    delays = []
    for edge, start, end, move in zip(edges, levels_before, levels_after, moves):
        if move < 0.5 * np.max(moves):
            continue
        middle = 0.5 * (start + end)
        window = (time >= edge) & (time <= edge + after)
        index = np.nonzero(window)[0]
        side = np.sign(current[index] - middle)
        cross = np.nonzero(side[:-1] * side[1:] <= 0)[0]
        if cross.size == 0:
            raise spice.SimulationError(f"no crossing of the current step after the edge at {edge * 1e9:.2f} ns")
        first, second = index[cross[0]], index[cross[0] + 1]
        delays.append(time[first] + (middle - current[first]) * (time[second] - time[first]) / (current[second] - current[first]) - edge)
    if len(delays) < 3:
        raise spice.SimulationError(f"the F DAC current stepped after only {len(delays)} clock edges")
    return float(np.median(delays))


def offset_deck(context, cycles, span):
    """The comparator alone on a slow differential ramp through the summing network's resistance."""
    vdd = context["vdd"]
    period = bench.PERIOD
    first = 10e-9
    # each side carries half of the differential ramp
    ramp = f"pwl(0 {-span / 4} {first} {-span / 4} {first + cycles * period} {span / 4})"
    return "\n".join([
        f"vvdd vdd 0 {vdd}",
        f"vclk clk_source 0 pulse(0 {vdd} {first - 50e-12} 100p 100p {period / 2 - 100e-12} {period})",
        "rclk clk_source clk_in 50",
        "xclkbuf1 clk_mid clk_in vdd 0 sg13g2_buf_1",
        "xclkbuf2 clk clk_mid vdd 0 sg13g2_buf_1",
        f"vcm cm 0 {bench.VCM}",
        f"vrampp rp cm {ramp}", f"vrampn cm rn {ramp}",
        "rsump rp inp 19k", "rsumn rn inn 19k", "csump inp 0 100f", "csumn inn 0 100f",
        "xdut clk inp inn q qb vdd 0 bunif_comp",
        "xload qload qloadb clk q vdd vdd 0 sg13g2_dfrbp_1",
        ".options method=gear reltol=1e-4",
        ".control", "option noinit", "save v(clk) v(q)",
        # Let the step grow to 1 ns between decisions. The offset is read from
        # the cycle of the first flip, and a 100 ps cap took 2.6 times the points.
        f"tran 100p {first + (cycles + 1) * period} 0 1n", "write offset.raw", ".endc",
    ])


def comparator_offset(context, folder, cycles=40, span=0.016):
    """Input offset of the comparator from the first decision that flips on a slow ramp.

    The ramp runs from -span/2 to +span/2 over the given cycles, so the offset
    is read to one ramp step, span/cycles.
    """
    spice.run(spice.deck("model comparator offset", context, offset_deck(context, cycles, span)), "offset", folder)
    vectors = spice.read_raw(pathlib.Path(folder) / "offset.raw")
    return first_flip_offset(vectors["time"], vectors["v(clk)"], vectors["v(q)"], context["vdd"], cycles, span)


def first_flip_offset(time, clock, q, vdd, cycles, span, first=10e-9):
    """Ramp level at the first rising clock edge after which q stays high for the rest of the run."""
    time, clock, q = (np.asarray(vector, dtype=float) for vector in (time, clock, q))
    above = clock > vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size < cycles // 2:
        raise spice.SimulationError(f"only {rising.size} clock edges in the offset run")
    # Read q half a period after each edge, when the SR latch has settled
    decisions = np.interp(time[rising] + bench.PERIOD / 2, time, q) > vdd / 2
    low = np.nonzero(~decisions)[0]
    if low.size == 0 or low[-1] == decisions.size - 1:
        raise spice.SimulationError("the comparator did not flip inside the offset ramp")
    flip = time[rising][low[-1] + 1]
    fraction = (flip - first) / (cycles * bench.PERIOD)
    if not 0 < fraction < 1:
        raise spice.SimulationError("the comparator flipped at an end of the offset ramp")
    return -span / 2 + span * fraction


def simulate_block_parameters(context, folder):
    """Every model parameter from simulations of the corner's blocks, in the bench's own folder."""
    folder = pathlib.Path(folder)
    parameters = {}
    clock = Stopwatch()

    # Solve the clock-stopped network once from zero, with the oscillation cell off and on
    seeds = bench.operating_point_seed(context, folder / "seed")
    seed = seeds[0]
    clock.lap("operating point seed")

    # Pole-fit the resonator at every code
    table = bench.ac_table(context, folder / "ac", seed=seed)
    for code, entry in table.items():
        parameters[f"f0_{code:02d}"] = entry["notch_hz"]
        parameters[f"zeta_{code:02d}"] = entry["zeta"]
    frequency, response = bench.read_ac(folder / "ac" / f"ac_{bench.RESET_CODE}.txt")
    entry = table[bench.RESET_CODE]
    parameters["res_gain"], parameters["res_zero"] = resonator_numerator(frequency, response, entry["notch_hz"],
                                                                          entry["zeta"])
    clock.lap("ac table")

    # Add the oscillation cell's damping at the reset code
    oscillating = bench.ac_table(context, folder / "ac_osc", codes=[bench.RESET_CODE], osc=1,
                                seed=seeds[1])
    parameters["zeta_osc"] = oscillating[bench.RESET_CODE]["zeta"] - entry["zeta"]
    parameters["osc_limit_v"] = OSC_LIMIT_V
    # The model oscillates at its natural frequency unless a bench moves it
    parameters["osc_shift"] = 0.0
    clock.lap("ac table with osc high")

    # Read the DAC taps, the summing network and the input resistors
    probes = read_probes(spice.run(spice.deck("model probes", context, probe_deck(context)), "probes",
                                   folder / "probes"))
    log = spice.run(spice.deck("model inputs", context, input_deck(context, seed)), "inputs", folder / "inputs")
    bench.check_newton(log)
    bench.check_latches(log, context["vdd"], 1)
    parameters.update(dac_parameters(probes, read_inputs(log)))
    clock.lap("probes")

    # Estimate the noise
    parameters["input_noise_vrthz"] = noise_density(context, folder / "noise", (frequency, response), seed)
    clock.lap("noise")
    parameters["tap_delay_ns"] = 1e9 * tap_delay(context, folder / "delay")
    clock.lap("tap delay")
    # The model adds its offset to the decision, so the input offset enters with its sign turned
    parameters["comp_offset_v"] = -comparator_offset(context, folder / "offset")
    clock.lap("comparator offset")
    # The comparator's own noise is left out: a clocked latch has no .noise
    # figure in ngspice, and its noise is shaped by the loop like the
    # quantisation error.
    parameters["comp_noise_v"] = 0.0
    clock.total("block simulations")
    return table, parameters


class Stopwatch:
    """Prints the time of each step and of the whole."""

    def __init__(self):
        self.start = self.last = time.monotonic()

    def lap(self, step):
        now = time.monotonic()
        print(f"block simulations: {step} took {now - self.last:.1f} s", flush=True)
        self.last = now

    def total(self, label):
        print(f"{label}: {time.monotonic() - self.start:.1f} s in all", flush=True)


def compile_model(folder, sources=SOURCES, name="bunif_model"):
    """Icarus image of the model, the engine and the model testbench."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("model compile failed: " + (result.stderr or result.stdout).strip())
    return image


def run_model(image, folder, parameters_path, mode, cycles, **settings):
    """One model run; returns the printed figures and the bitstream."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits_path = folder / "bits.txt"
    arguments = ["vvp", "-n", str(image), f"+model_params={pathlib.Path(parameters_path).resolve()}",
                 f"+mode={mode}", f"+cycles={cycles}", f"+bits={bits_path.resolve()}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "run complete" not in log or re.search(r"fatal|error:", log, re.IGNORECASE):
        reason = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise ModelError(f"model run in {folder.name} failed: {reason}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    bits = np.loadtxt(bits_path, ndmin=1)
    if bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
        raise ModelError(f"model run in {folder.name} wrote no clean bitstream")
    return figures, 2 * bits - 1


def calibrate(image, folder, parameters_path, seed=1):
    """The engine and the model from reset: the code found and the cycles to modulator mode."""
    figures, _ = run_model(image, folder, parameters_path, "calibrate", 9000, model_seed=seed)
    try:
        return int(figures["code"]), int(figures["cycles"]), int(figures["error"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"calibration in {folder} printed no code, cycles and error") from error


def trace_frequency(path, start_ns):
    """Natural frequency and damping of a free ring in a model trace."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise ModelError(f"{path}: expected time and value columns")
    keep = data[:, 0] >= start_ns
    return ring_frequency(data[keep, 0] * 1e-9, data[keep, 1])


def ring_frequency(time, value):
    """Natural frequency and damping of a sampled decaying or growing sinusoid.

    The damped frequency comes from the upward zero crossings and the decay
    rate from a straight line through the log of the peaks, so that
    w0 = sqrt(wd^2 + sigma^2) and zeta = sigma / w0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 64 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ModelError("ring trace is short or not finite")
    value = value - np.mean(value)
    rising = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    if rising.size < 8:
        raise ModelError(f"only {rising.size} ring periods")
    crossings = time[rising] - value[rising] * (time[rising + 1] - time[rising]) / (value[rising + 1] - value[rising])
    periods = rising.size - 1
    damped = 2 * np.pi * periods / (crossings[-1] - crossings[0])

    # Fit the envelope through each period's peak
    peaks, instants = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        segment = np.abs(value[first:last + 1])
        peaks.append(np.max(segment))
        instants.append(time[first + int(np.argmax(segment))])
    slope = np.polyfit(instants, np.log(peaks), 1)[0]
    sigma = -slope
    natural = math.hypot(damped, sigma)
    return natural / (2 * np.pi), sigma / natural
