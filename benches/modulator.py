# Modulator bench: trim search, tone, SNDR, DAC current and power on transistors

import sys

import numpy as np

from bunif import bench, measure, model, spice

CYCLES = 500
DISCARD = 100
TONE = bench.NOTCH + 160e3
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)


# string start of each F tap, xp side then xn side; the tap signs are in the wiring
FDAC_TAPS = (("d0h", "d0l"), ("d1l", "d1h"), ("d2h", "d2l"), ("d3l", "d3h"))


def fdac_current(vectors):
    """Differential F DAC current, from the voltage across each tap resistor string."""
    total = 0
    for to_p, to_n in FDAC_TAPS:
        into_p = vectors[f"v(xdut.xfdac.{to_p})"] - vectors["v(xdut.xp)"]
        into_n = vectors[f"v(xdut.xfdac.{to_n})"] - vectors["v(xdut.xn)"]
        total = total + (into_p - into_n) / bench.FDAC_TAP_OHMS
    return total


def main():
    context = spice.environment()
    folder = context["dir"]
    vdd = context["vdd"]

    # Find the trim code on the AC table, and take the model's parameters
    table, parameters = model.simulate_block_parameters(context, folder / "blocks")
    code = bench.best_code(table)
    print(f"trim search: code {code} puts the notch at {table[code]['notch_hz'] / 1e6:.4f} MHz", flush=True)

    # Run the modulator with the -6 dBFS tone
    saves = [f"v(xdut.xfdac.{node})" for pair in FDAC_TAPS for node in pair] + ["v(xdut.xp)", "v(xdut.xn)"]
    vectors = bench.transient(context, folder / "tran", "modulator", code, CYCLES, saves,
                              amplitude=0.5 * bench.FULL_SCALE, frequency=TONE, attempts=bench.TRAPEZOIDAL_ATTEMPTS)
    bits = bench.bits(vectors, vdd, CYCLES)
    np.savetxt(folder / "bits.txt", bits[DISCARD:CYCLES], fmt="%d")

    # Measure the recovered tone and the SNDR of the kept cycles
    tone = measure.tone_error_db(bits[DISCARD:CYCLES])
    sndr = measure.sndr_db(bits[DISCARD:CYCLES], TONE, bench.FS, BAND)

    # Compare the F DAC current with the unfiltered bitstream's
    edges = bench.decision_instants(vectors, vdd, CYCLES)
    tap = (bench.VREFP - bench.VCM) / bench.FDAC_TAP_OHMS * 2
    reference = measure.nrz_reference(bits[DISCARD:], tap, bench.PERIOD, edges[DISCARD])
    measured = (vectors["time"], fdac_current(vectors))
    # The reference spans exactly 400 ideal periods, which can end a few fs
    # before the last measured edge, so the window is the reference's own span.
    ratio = measure.dac_rms_ratio(measured, reference, reference.time[0], reference.time[-1])

    # Average the power after reset
    power = bench.power(vectors, vdd)

    # Run the model on the same stimulus and code
    parameters_path = model.write_parameters(parameters, folder / "model.params",
                                             f"block simulations at {context['corner']} {context['seed']}".strip())
    image = model.compile_model(folder / "image")
    _, model_bits = model.run_model(image, folder / "model", parameters_path, "modulate", CYCLES, code=code,
                                    amplitude=bench.FULL_SCALE, frequency=TONE)
    model_tone = measure.tone_error_db(model_bits[DISCARD:CYCLES])
    print(f"model on the same stimulus: tone {model_tone:+.3f} dB", flush=True)

    print(f"trim_code = {code}")
    print(f"tone_error_db = {tone:.3f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dac_rms_ratio = {ratio:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"model_tone_error_db = {model_tone:.3f}")
    print(f"model_delta_db = {model_tone - tone:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
