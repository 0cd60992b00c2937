# Oscillator bench: calibration mode from rest, kicked at the reset code, then stepped to the best code

import sys

import numpy as np

from bunif import bench, measure, model, spice

KICK_CYCLE = 4
STEP_CYCLE = 40
MEASURE_CYCLE = 72
CYCLES = 168
# The input tone stays on, because a real receiver may see a signal at start-up
# and the input resistors must then be parked on vcm.
TONE = bench.NOTCH + 160e3


def main():
    context = spice.environment()
    folder = context["dir"]
    vdd = context["vdd"]

    # Find the best code on the AC table, and take the model's parameters
    table, parameters = model.simulate_block_parameters(context, folder / "blocks")
    best = bench.best_code(table)
    notch = table[best]["notch_hz"]
    print(f"best code {best}: ac notch {notch / 1e6:.4f} MHz", flush=True)

    # Kick at the reset code from rest, then step to the best code
    # osc and cal_mode are high from reset, as the engine holds them.
    kick = (KICK_CYCLE + 0.5) * bench.PERIOD
    step = (STEP_CYCLE + 0.5) * bench.PERIOD
    vectors = bench.transient(context, folder / "tran", "oscillator", bench.RESET_CODE, CYCLES,
                              ["v(xdut.outp)", "v(xdut.outn)"], amplitude=0.5 * bench.FULL_SCALE,
                              frequency=TONE, osc=1, cal_mode=1, cal_bit_flip_ns=kick * 1e9,
                              code_step=(best, step * 1e9))
    time = vectors["time"]
    differential = vectors["v(xdut.outp)"] - vectors["v(xdut.outn)"]

    # Measure the start at the reset code
    before_step = time < step
    last = before_step & (time >= step - 12 * bench.PERIOD)
    start_amplitude = 0.5 * (np.max(differential[last]) - np.min(differential[last]))
    start = bench.envelope_start(time[before_step], differential[before_step], kick, start_amplitude)

    # Measure the oscillation at the best code
    settled = MEASURE_CYCLE * bench.PERIOD
    frequency, amplitude = bench.oscillation(time, differential, settled)

    # Count dout edges over the measured part
    bits = bench.bits(vectors, vdd, CYCLES)[MEASURE_CYCLE:]
    edges = int(np.count_nonzero(np.diff(bits)))
    expected = 2 * frequency * bench.PERIOD * (bits.size - 1)

    print(f"oscillation at code {best}: {frequency / 1e6:.4f} MHz, {edges} dout edges where {expected:.1f} "
          "are expected", flush=True)
    # Run the model the same way and measure its oscillation
    parameters_path = model.write_parameters(parameters, folder / "model.params",
                                             f"block simulations at {context['corner']}")
    image = model.compile_model(folder / "image")
    run = folder / "model_oscillate"
    model.run_model(image, run, parameters_path, "oscillate", CYCLES, code=best, trace=(run / "trace.txt").resolve())
    trace = np.loadtxt(run / "trace.txt")
    model_frequency, model_amplitude = bench.oscillation(trace[:, 0] * 1e-9, trace[:, 1], settled)
    print(f"model oscillation at code {best}: {model_frequency / 1e6:.4f} MHz, {1e3 * model_amplitude:.1f} mV", flush=True)

    # Calibrate the model with its oscillation moved by the transistors' offset
    # The offset is measured at the best code alone and applied at every code
    # as a relative shift, since the search only needs the codes near the best.
    offset = (frequency - notch) / notch
    shifted_path = model.write_parameters(dict(parameters, osc_shift=offset), folder / "shifted.params",
                                          f"block simulations at {context['corner']}, oscillation moved by "
                                          f"{100 * offset:+.4f}%")
    code, cycles, error = model.calibrate(image, folder / "calibrate_shifted", shifted_path)
    print(f"engine on the shifted model: code {code} after {cycles} cycles, error flag {error}", flush=True)
    if error:
        raise model.ModelError("the engine found no usable oscillation on the shifted model")
    calibrated = bench.error_pct(table[code]["notch_hz"])

    print(f"best_code = {best}")
    print(f"start_cycles = {start:.1f}")
    print(f"freq_error_pct = {100 * (frequency - notch) / notch:.4f}")
    print(f"amplitude_mv = {1e3 * amplitude / 2:.1f}")
    print(f"model_freq_error_pct = {100 * (model_frequency - notch) / notch:.4f}")
    print(f"dout_edge_error = {edges - expected:.1f}")
    print(f"calibrated_code = {code}")
    print(f"calibrated_notch_pct = {abs(calibrated):.3f}")
    print(f"calibrated_notch_signed_pct = {calibrated:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
