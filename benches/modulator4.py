# Bunif4 modulator bench: trim code, tone, SNDR, F1 DAC current and power on transistors

import argparse
import sys

import numpy as np

from bunif import bench, measure, model, model4, spice

FILES = ("spice/bunif4_mod.spice",)
SUBCIRCUIT = "bunif4_mod"
CYCLES = 500
DISCARD = 100
TONE = bench.NOTCH + 160e3
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)

# F DAC taps at scale 1: unit counts and signs, and the 720 kohm unit
F_UNITS = (2, 5, 7, 8, 7, 5, 2)
F_UNIT_OHMS = 720e3

# F DAC strings from each divider node to the virtual ground, and the
# dividers' ratio at scale 1, as drawn in bunif_fdac7
F_STRING_OHMS = (324e3, 104e3, 720e3 / 7 - 20e3, 72e3, 720e3 / 7 - 20e3, 104e3, 324e3)
F_DIVIDER_RATIO = 0.16

# Overload: judged as the model4 bench judges it (bunif.model4.recovered_envelope)
RECOVERY = model4.OVERLOAD_RECOVERY


def fdac_current(vectors, prefix="xdut.xfdac1", vp="xdut.v1p", vn="xdut.v1n"):
    """Differential current of a 7-tap F DAC, from the voltage across each tap string."""
    total = 0
    for tap, ohms in enumerate(F_STRING_OHMS):
        to_p, to_n = ("h", "l") if tap % 2 == 0 else ("l", "h")
        into_p = vectors[f"v({prefix}.d{tap}{to_p})"] - vectors[f"v({vp})"]
        into_n = vectors[f"v({prefix}.d{tap}{to_n})"] - vectors[f"v({vn})"]
        total = total + (into_p - into_n) / ohms
    return total


def fdac_saves(prefix="xdut.xfdac1", vp="xdut.v1p", vn="xdut.v1n"):
    nodes = [f"{prefix}.d{tap}{side}" for tap in range(7) for side in "hl"]
    return [f"v({node})" for node in nodes + [vp, vn, "vrefp", "vrefn"]]


def fdac_drive(vectors):
    """F1's mean Thevenin level from high to low, the dividers' share of the references."""
    return F_DIVIDER_RATIO * float(np.mean(vectors["v(vrefp)"] - vectors["v(vrefn)"]))


def peaks(vectors, start):
    """Largest excursion of each resonator output from its own mean, per side, after start."""
    keep = vectors["time"] >= start
    result = {}
    for name in ("x1", "x2"):
        differential = vectors[f"v(xdut.{name}p)"][keep] - vectors[f"v(xdut.{name}n)"][keep]
        result[name] = 0.5 * float(np.max(np.abs(differential - np.mean(differential))))
    return result


def overload(vectors, bits, discard, start, length, vdd, cycles):
    """Each resonator's peaks before and during a burst, and its envelope from RECOVERY cycles after it."""
    edges = bench.decision_instants(vectors, vdd, cycles)
    stop = start + length
    windows = {"clean": (discard, start), "burst": (start, stop), "recovery": (stop, stop + RECOVERY),
               "held": (stop + RECOVERY, stop + 2 * RECOVERY)}
    if stop + 2 * RECOVERY > cycles:
        raise measure.MeasurementError(f"{cycles} cycles end before the held window of a burst from {start} to {stop}")
    time = vectors["time"]
    cycle = np.searchsorted(edges, time, side="right") - 1
    peaks = {}
    for name in ("x1", "x2"):
        # A side's excursion, half the differential output
        side = 0.5 * np.abs(vectors[f"v(xdut.{name}p)"] - vectors[f"v(xdut.{name}n)"])
        per_cycle = np.full(cycles, -1.0)
        np.maximum.at(per_cycle, cycle[(cycle >= 0) & (cycle < cycles)], side[(cycle >= 0) & (cycle < cycles)])
        if np.any(per_cycle[discard:] < 0):
            raise measure.MeasurementError(f"a cycle of {name} after cycle {discard} holds no sample")
        peaks[name] = per_cycle
    for window, (first, last) in windows.items():
        print(f"{window} cycles {first} to {last}: x1 peak {peaks['x1'][first:last].max():.4f} V, x2 peak "
              f"{peaks['x2'][first:last].max():.4f} V a side, fs/4 share {fs4_share(bits[first:last]):.3f}", flush=True)
    held = model4.recovered_envelope(np.column_stack([peaks["x1"], peaks["x2"]]), stop)
    for number, name in ((1, "x1"), (2, "x2")):
        clean = peaks[name][discard:start].max()
        print(f"swing_res{number}_v = {clean:.4f}")
        print(f"held_res{number}_v = {held[number - 1]:.4f}")
        print(f"overload_res{number}_ratio = {held[number - 1] / clean:.3f}")


def fs4_share(bits):
    """Share of bits that differ from the bit two before; 0.36 for the ideal fourth-order loop at -6 dBFS.

    A loop stuck at one level reads 0 and a pure fs/4 pattern 1.
    """
    bits = np.asarray(bits)
    return float(np.mean(bits[2:] != bits[:-2]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bunif4 transistor tone at one corner")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles after reset (default 500)")
    parser.add_argument("--discard", type=int, default=DISCARD, help="cycles dropped before the kept record")
    parser.add_argument("--spectrum", action="store_true", help="bits and SNDR only, for long records")
    parser.add_argument("--burst", type=int, nargs=2, metavar=("START", "LENGTH"),
                        help="a 0 dBFS burst over LENGTH cycles from cycle START, then the resonators' recovery")
    options = parser.parse_args(argv)
    cycles, discard = options.cycles, options.discard
    if not 0 < discard < cycles:
        raise measure.MeasurementError(f"cannot drop {discard} of {cycles} cycles")
    if options.burst and not discard < options.burst[0] < options.burst[0] + options.burst[1] + 2 * RECOVERY <= cycles:
        raise measure.MeasurementError(f"a burst {options.burst} leaves no clean record before it "
                                       f"or no {2 * RECOVERY} cycles after it within {cycles}")
    context = spice.environment()
    folder = context["dir"]
    vdd = context["vdd"]

    # Find the trim code on both cores' AC, and take the model's parameters
    table, parameters = model4.simulate_block_parameters(context, folder / "blocks")
    code = model4.best_code(table)
    one, two = table[code][1], table[code][2]
    print(f"trim search: code {code} puts resonator 1 at {one['notch_hz'] / 1e6:.4f} MHz "
          f"and resonator 2 at {two['notch_hz'] / 1e6:.4f} MHz", flush=True)

    # Run the modulator with the -6 dBFS tone
    outputs = [f"v(xdut.{net})" for net in ("x1p", "x1n", "x2p", "x2n")]
    saves = [] if options.spectrum else outputs if options.burst else fdac_saves() + outputs
    stimulus = dict(amplitude=0.5 * bench.FULL_SCALE, frequency=TONE)
    if options.burst:
        start, length = options.burst
        stimulus["burst"] = (start * bench.PERIOD, (start + length) * bench.PERIOD, 0.5 * bench.FULL_SCALE)
    vectors = bench.transient(context, folder / "tran", "modulator4", code, cycles, saves, files=FILES,
                              subcircuit=SUBCIRCUIT, attempts=bench.FOURTH_ORDER_ATTEMPTS, **stimulus)
    bits = bench.bits(vectors, vdd, cycles)
    if options.burst:
        overload(vectors, bits, discard, *options.burst, vdd, cycles)
        return
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    kept = bits[discard:]
    print(f"trim_code = {code}")
    print(f"kept {kept.size} of {cycles} cycles; fs/4 share {fs4_share(kept):.3f}", flush=True)

    # Measure the recovered tone and the SNDR of the kept cycles
    if kept.size == 400:
        print(f"tone_error_db = {measure.tone_error_db(kept):.3f}")
    if kept.size >= 400:
        print(f"sndr_db = {measure.sndr_db(kept, TONE, bench.FS, BAND):.2f}")
    else:
        print(f"{kept.size} kept cycles: no tone or SNDR figures", flush=True)
    if options.spectrum:
        return

    # Compare the F1 DAC current with the unfiltered bitstream's through the same conductance
    edges = bench.decision_instants(vectors, vdd, cycles)
    swing = peaks(vectors, edges[discard])
    drive = fdac_drive(vectors)
    conductance = sum(F_UNITS) / F_UNIT_OHMS
    reference = measure.nrz_reference(kept, drive * conductance, bench.PERIOD, edges[discard], taps=1)
    ratio = measure.dac_rms_ratio((vectors["time"], fdac_current(vectors)), reference,
                                  reference.time[0], reference.time[-1])
    print(f"dac_rms_ratio = {ratio:.4f}")
    print(f"power_mw = {bench.power(vectors, vdd):.4f}")
    print(f"x1_peak_v = {swing['x1']:.4f}")
    print(f"x2_peak_v = {swing['x2']:.4f}")

    # Run the model on the same stimulus and code
    parameters_path = model4.write_parameters(parameters, folder / "model.params",
                                              f"block simulations at {context['corner']} {context['seed']}".strip())
    image = model4.compile_model(folder / "image")
    _, model_bits = model.run_model(image, folder / "model", parameters_path, "modulate", cycles, code=code,
                                    amplitude=bench.FULL_SCALE, frequency=TONE)
    if kept.size == 400:
        model_tone = measure.tone_error_db(model_bits[discard:cycles])
        print(f"model on the same stimulus: tone {model_tone:+.3f} dB", flush=True)
        print(f"model_tone_error_db = {model_tone:.3f}")
        print(f"model_delta_db = {model_tone - measure.tone_error_db(kept):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"modulator4 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
