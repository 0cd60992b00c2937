#!/usr/bin/env python3
# Bunif4 Fc DAC and F2 scale from impulse responses simulated at typical

import math
import pathlib
import re
import subprocess
import sys

from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from bunif import bench, fit, fit4, model4, spice  # noqa: E402
import fit_schematic  # noqa: E402

SAMPLES = 36
FLIP_CYCLE = 12

# Open loop, resonator 2 rings up without bound on resonator 1's ringing. At
# the built swings it clipped (0.43 V a side) before sample 20, and at half of
# F1's swing before sample 34. The runs therefore drive both F DACs at 0.3 of
# F1's swing over 36 samples, where the fourth-order NTF has decayed to 6e-4
# of its peak, and the rows are scaled back, because the tap current follows
# the swing. Resonator 1's rows are then a few mV, so the runs take a relative
# tolerance of 1e-4.
RUN_SCALE = 0.3
RUN_OPTIONS = "option reltol=1e-4"
MODULATOR = spice.ROOT / model4.NETWORK.path
FCDAC = ROOT / "spice" / "bunif_fcdac7.spice"
# The benches that place F2 themselves, whose scale follows the top level's
DECKS = (ROOT / "benches" / "fdac7.sp", ROOT / "benches" / "opamp4.sp")
CELLS = ("bunif_comp", "bunif_fdac7", "bunif_fcdac7", "bunif_delay7")
EXTRACTED = ROOT / "build" / "layout" / "bunif_res.spice"

# Fc DAC strings: rppd at w=0.5u, whose ohms are 253.9 a 0.5 um square plus
# 140 for the two ends. The k1 path is the strongest, so it is the reference.
SQUARE_OHMS = 253.9
END_OHMS = 140.0
SEGMENT_OHMS = 70e3
# Resonator 2's output drives resonator 1's through k1, the summing node and
# k0, and at 14 kohm that path put resonator 2's poles into resonator 1's
# response at the slow corners (17.5% of its peak left by the one-resonance
# fit at ss_hot). At 28 kohm it leaves 13.4%, and a tap step leaves 4 to 5% of
# itself on the summing node at the sampling edge against 1.0 to 1.2%.
K1_OHMS = 28e3
OPEN_OHMS = 3e6
INVERTER_OHMS = 500.0
F2_BEGIN, F2_END = "* F2 scale begins", "* F2 scale ends"
TAPS_BEGIN, TAPS_END = "* fitted taps begin", "* fitted taps end"


def typical_context(folder):
    """The typical-corner header, the extracted core and the other cells of Bunif4.

    The core is the extraction of make layout, as the benches simulate it,
    because the core's Q-tuning skew was fitted there: on the schematic both
    cores read zeta near -0.008 at code 16 in this network, which alone
    leaves about 3% of NTF error in the fit.
    """
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED.relative_to(ROOT)} is missing: run make layout")
    context = fit_schematic.typical_context(folder)
    standard_cells = pathlib.Path(context["netlist"]).read_text().splitlines()[0]
    cells = [standard_cells, f".include {EXTRACTED}"]
    cells += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in CELLS]
    pathlib.Path(context["netlist"]).write_text("\n".join(cells) + "\n")
    return context


def between(text, begin, end, name):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{name}: markers {begin!r} and {end!r} missing or repeated")
    return text.split(begin)[1].split(end)[0]


def replace_between(text, begin, end, block):
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + block + end + tail


def impulse_netlist(folder, hold_f2):
    """A copy of the top level for the impulse runs, with calibration's switches left open.

    The runs step cal_bit, which reaches the delay line only in calibration
    mode, but there cal_mode would also park Rin and R12 and short resonator
    1's Cn. The copy therefore ties the input network's cal_mode and the
    inverter's input low, so that the park and reset switches keep their
    modulator-mode levels, and leaves cal_mode to the delay line's mux
    alone. Both F DACs run at RUN_SCALE. With hold_f2, F2's tap inputs sit
    at the levels the delay line holds in reset, so F2 adds nothing.
    """
    text = MODULATOR.read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xcalinv", "xinput"):
            line = " ".join("vss" if word == "cal_mode" else word for word in words)
        elif words and words[0] == "xfdac1":
            line = " ".join(words[:-1] + [f"scale={RUN_SCALE:g}"])
        elif words and words[0] == "xfdac2":
            line = f"xfdac2 {' '.join(tap_nets('b', hold_f2))} {' '.join(words[15:-2])} bunif_fdac7 scale={RUN_SCALE:g}"
        lines.append(line)
    path = pathlib.Path(folder) / f"bunif4_mod_{'held' if hold_f2 else 'built'}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def tap_nets(bus, hold):
    if hold:
        return ["vss"] * 7 + ["vdd"] * 7
    return [f"{bus}{tap}" for tap in range(7)] + [f"{bus}{tap}b" for tap in range(7)]


def step_responses(context, code, hold_f2):
    """x1 and x2 at each decision instant for one bit, by a step of cal_bit, at RUN_SCALE."""
    name = "held" if hold_f2 else "built"
    folder = context["dir"] / name
    netlist = impulse_netlist(folder, hold_f2)
    # cal_bit rises half a period before edge FLIP_CYCLE, which captures it in
    # place of a decision made one edge earlier
    flip_ns = FLIP_CYCLE * bench.PERIOD * 1e9
    cycles = FLIP_CYCLE + SAMPLES + 4
    saves = ["v(dout)", "v(clk)"] + [f"v(xdut.{net})" for net in ("x1p", "x1n", "x2p", "x2n")]
    saves += ["v(vrefp)", "v(vrefn)"]
    text = bench.testbench(code, cal_mode=1, cal_bit_flip_ns=flip_ns, subcircuit="bunif4_mod")
    vectors = bench.run_transient(context, folder, name, text, ["option noinit", RUN_OPTIONS, "save " + " ".join(saves)],
                                  [f"write {name}.raw"], cycles + 2, (str(netlist),))
    edges = bench.decision_instants(vectors, context["vdd"], cycles)
    decision = FLIP_CYCLE - 1
    responses = []
    for resonator in ("x1", "x2"):
        differential = vectors[f"v(xdut.{resonator}p)"] - vectors[f"v(xdut.{resonator}n)"]
        sampled = np.interp(edges, vectors["time"], differential)
        responses.append((sampled[decision: decision + SAMPLES] - sampled[decision - 1: decision + SAMPLES - 1]) / 2)
    swing = float(np.mean(vectors["v(vrefp)"] - vectors["v(vrefn)"]))
    return responses, swing


def basis_from(built, held, scale):
    """The ten basis rows in fit4's order from the two runs, with F1 at scale 1 and F2 at scale.

    The Fc taps are ideal delays.
    """
    basis = np.zeros((len(fit4.NAMES), SAMPLES))
    basis[0] = held[0] / RUN_SCALE
    basis[1] = held[1] / RUN_SCALE
    basis[2] = (built[1] - held[1]) * scale / RUN_SCALE
    for row, delay in enumerate(fit4.FC_DELAYS, start=3):
        basis[row, delay] = 1.0
    return basis


def path_ohms(weights, swing):
    """Resistance and sign of each Fc DAC path, k1 fixed at K1_OHMS.

    A path's conductance goes as its weight over the swing its source has per
    unit of the basis: one volt for k0 and k1, whose rows are in volts, and
    the reference swing for the Fc taps, whose rows are one bit. The
    comparator sees -(sum of weights times rows), so a negative weight joins
    the path's p side to sp.
    """
    strings = {"k0": weights[0], "k1": weights[1]}
    strings.update({f"fc{tap}": weight / swing for tap, weight in enumerate(weights[3:])})
    reference = abs(strings["k1"])
    paths = []
    for name, weight in strings.items():
        ohms = K1_OHMS * reference / abs(weight) if weight else math.inf
        paths.append((name, ohms, -1 if weight > 0 else 1))
    return paths


def string(name, start, end, ohms):
    """Series segments of at most SEGMENT_OHMS in whole squares; returns lines and built ohms."""
    count = max(1, math.ceil(ohms / SEGMENT_OHMS))
    squares = max(1, round((ohms / count - END_OHMS) / SQUARE_OHMS))
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    lines = [f"x{name}_{index + 1} {nodes[index]} {nodes[index + 1]} vss rppd w=0.5u l={squares * 0.5:g}u b=0"
             for index in range(count)]
    return lines, count * (squares * SQUARE_OHMS + END_OHMS), count * squares


def build_paths(paths):
    """The marker block and each path's built ohms (math.inf when open)."""
    lines, built = [], {}
    for name, ohms, sign in paths:
        tap = name[2:] if name.startswith("fc") else None
        extra = INVERTER_OHMS if tap is not None else 0.0
        if ohms > OPEN_OHMS:
            lines.append(f"* {name}, left open")
            built[name] = math.inf
            continue
        if tap is not None:
            high, low = f"d{tap}h", f"d{tap}l"
        else:
            source = {"k0": "x1", "k1": "x2"}[name]
            high, low = source + "p", source + "n"
        to_sp, to_sn = (high, low) if sign > 0 else (low, high)
        p_lines, p_ohms, squares = string(f"r{name}p", to_sp, "sp", ohms - extra)
        n_lines, _, _ = string(f"r{name}n", to_sn, "sn", ohms - extra)
        polarity = "positive" if sign > 0 else "negative"
        lines.append(f"* {name}, {squares} squares, {polarity}")
        lines += p_lines + n_lines
        built[name] = p_ohms + extra
    return lines, built


def built_weights(weights, paths, built, swing):
    """The ten weights that the built strings give, with the F2 weight tied to k1."""
    reference = abs(weights[1]) * K1_OHMS
    result = np.array(weights, dtype=float)
    for index, (name, _, sign) in enumerate(paths):
        conductance_weight = reference / built[name] if math.isfinite(built[name]) else 0.0
        value = -sign * conductance_weight
        if name.startswith("fc"):
            value *= swing
        result[[0, 1, *range(3, 10)][index]] = value
    result[2] = result[1]
    return result


def commit_note():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with local changes" if dirty else "")


def impulse_runs(context, code):
    """Both impulse runs, side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(step_responses, context, code, hold) for hold in (False, True)]
        (built, swing), (held, _) = [run.result() for run in runs]
    return built, held, swing


def fit_basis(basis):
    result = fit4.fit_weights(basis, SAMPLES)
    print("weights " + " ".join(f"{name} {weight:+.5f}" for name, weight in zip(fit4.NAMES, result.weights)),
          flush=True)
    print(f"fit error {result.error_pct:.3f}% of the NTF peak, k12 over k1 {result.weights[2] / result.weights[1]:.4f}",
          flush=True)
    return result


def main():
    context = typical_context(ROOT / "build" / "fit4")
    commit = commit_note()

    # Check both marker blocks before the long runs
    between(FCDAC.read_text(), TAPS_BEGIN, TAPS_END, FCDAC.name)
    between(MODULATOR.read_text(), F2_BEGIN, F2_END, MODULATOR.name)

    # Pick the operating code from both cores' AC on the clock-stopped network
    seeds = bench.operating_point_seed(context, context["dir"] / "seed", model4.NETWORK)
    responses = bench.ac_table(context, context["dir"] / "ac", seed=seeds[0], network=model4.NETWORK,
                               outputs=model4.OUTPUTS)
    table = model4.fit_table(responses)
    code = model4.best_code(table)
    one, two = table[code][1], table[code][2]
    print(f"fitting at code {code}, notches {one['notch_hz'] / 1e6:.4f} and {two['notch_hz'] / 1e6:.4f} MHz",
          flush=True)

    # Fit at the built F2 scale, then scale F2 to the fitted k1*k2 over k1 and fit again
    built, held, swing = impulse_runs(context, code)
    scale = model4.f2_scale()
    result = fit_basis(basis_from(built, held, scale))
    if result.weights[1] == 0 or result.weights[2] / result.weights[1] <= 0:
        raise SystemExit("F2 would need the opposite sign to resonator 1's path: check R12's crossing")
    scale = round(scale * result.weights[2] / result.weights[1], 4)
    print(f"F2 scale set to {scale:.4f}", flush=True)
    basis = basis_from(built, held, scale)
    result = fit_basis(basis)

    # Build the strings, with F2's column at the scale written under k1, as the circuit has it
    paths = path_ohms(result.weights, swing)
    lines, built = build_paths(paths)
    weights = built_weights(result.weights, paths, built, swing)
    _, error = fit.ntf_error_pct(weights, basis, fit4.target_response(SAMPLES))
    print(f"after rounding {error:.3f}%", flush=True)
    for name, ohms in built.items():
        print(f"  {name:4s} {ohms / 1e3:9.1f} kohm", flush=True)

    # Write the strings and the F2 scale
    note = (f"* Fitted by make fit4 (scripts/fit4_schematic.py) on the extracted core at tt, code {code}, commit "
            f"{commit}: NTF error {result.error_pct:.2f}% of its peak, {error:.2f}% as built.")
    FCDAC.write_text(replace_between(FCDAC.read_text(), TAPS_BEGIN, TAPS_END, note + "\n" + "\n".join(lines) + "\n"))
    text = MODULATOR.read_text()
    block = between(text, F2_BEGIN, F2_END, MODULATOR.name)
    new_block = re.sub(r"scale=\S+", f"scale={scale:.4f}", block.strip("\n")) + "\n"
    MODULATOR.write_text(replace_between(text, F2_BEGIN, F2_END, new_block))
    for deck in DECKS:
        deck_text = re.sub(r"^(xfdac2\s.*\bbunif_fdac7\s+scale=)\S+", rf"\g<1>{scale:.4f}", deck.read_text(), flags=re.MULTILINE)
        deck.write_text(re.sub(r"^(\.param f2scale = )\S+", rf"\g<1>{scale:.4f}", deck_text, flags=re.MULTILINE))
    print(f"wrote {FCDAC.relative_to(ROOT)} and the F2 scale in {MODULATOR.relative_to(ROOT)}, "
          + " and ".join(str(deck.relative_to(ROOT)) for deck in DECKS))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fit.FitError) as error:
        print(f"fit4 failed: {error}", file=sys.stderr)
        sys.exit(1)
