# Model bench: calibration, notch agreement and SNDR of the real-number model

import statistics
import sys

from bunif import bench, measure, model, spice

# 65,536 cycles a record: on 16,384 the worst of the eight offsets spread
# 35.67 to 36.82 dB over four seeds at ss_hot with the parameters unchanged
# (design notes, "Model SNDR set by the noise sequence"), against 36.74 to
# 37.03 dB over three seeds on 65,536.
CYCLES = 65536
SETTLE = 512
RING_CYCLES = 160
RING_START_NS = 24 * bench.PERIOD * 1e9
AMPLITUDE = bench.FULL_SCALE         # differential, -6 dBFS
JITTER = 0.01
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)


def notch_agreement(image, folder, parameters, table):
    """The model's own ring at every code against the extracted core's pole fit.

    The ring runs without noise, as an AC analysis would, because far from
    fs/4 the kick excites the resonator weakly and noise moves its zero
    crossings.
    """
    quiet = dict(parameters, input_noise_vrthz=0.0, comp_noise_v=0.0)
    parameters_path = model.write_parameters(quiet, folder / "ring.params", "block simulations, noise off for the ring")
    worst_pct, worst_zeta = 0.0, 0.0
    for code in sorted(table):
        run = folder / f"ring_{code}"
        model.run_model(image, run, parameters_path, "ring", RING_CYCLES, code=code,
                        trace=(run / "trace.txt").resolve())
        frequency, zeta = model.trace_frequency(run / "trace.txt", RING_START_NS)
        error_pct = 100 * (frequency - table[code]["notch_hz"]) / table[code]["notch_hz"]
        zeta_error = zeta - table[code]["zeta"]
        print(f"code {code:2d}: model {frequency / 1e6:.4f} MHz ({error_pct:+.4f}%), zeta {zeta:+.5f} "
              f"({zeta_error:+.5f})", flush=True)
        worst_pct = max(worst_pct, abs(error_pct))
        worst_zeta = max(worst_zeta, abs(zeta_error))
    return worst_pct, worst_zeta


def sndr_over_offsets(image, folder, parameters_path, code, jitter):
    figures = []
    for index, offset in enumerate(model.OFFSETS_HZ):
        tone = bench.NOTCH + offset
        _, bits = model.run_model(image, folder / f"tone_{index}_{'jitter' if jitter else 'clean'}",
                                  parameters_path, "modulate", SETTLE + CYCLES, code=code,
                                  amplitude=AMPLITUDE, frequency=tone, jitter=jitter, model_seed=index + 1)
        sndr = measure.sndr_db(bits[SETTLE:SETTLE + CYCLES], tone, bench.FS, BAND)
        print(f"tone {offset / 1e3:+8.2f} kHz{' with jitter' if jitter else ''}: SNDR {sndr:.2f} dB", flush=True)
        figures.append(sndr)
    return figures


def main():
    context = spice.environment()
    folder = context["dir"]

    # Take the parameters from block simulations
    table, parameters = model.simulate_block_parameters(context, folder / "blocks")
    parameters_path = model.write_parameters(parameters, folder / "model.params",
                                             f"block simulations at {context['corner']}")
    image = model.compile_model(folder / "image")

    # Measure the model's own notch and damping
    worst_pct, worst_zeta = notch_agreement(image, folder, parameters, table)

    # Calibrate from reset
    code, cycles, error = model.calibrate(image, folder / "calibrate", parameters_path)
    print(f"calibration: code {code} after {cycles} cycles, error {error}", flush=True)
    if error:
        raise model.ModelError("the engine reported an error on the model")

    # Run the eight tone offsets, clean and with jitter
    clean = sndr_over_offsets(image, folder, parameters_path, code, 0.0)
    jittered = sndr_over_offsets(image, folder, parameters_path, code, JITTER)

    print(f"calibrated_code = {code}")
    print(f"notch_agreement_pct = {worst_pct:.4f}")
    print(f"damping_agreement = {worst_zeta:.5f}")
    print(f"sndr_db = {min(clean):.2f}")
    print(f"sndr_median_db = {statistics.median(clean):.2f}")
    print(f"sndr_jitter_db = {min(jittered):.2f}")
    print(f"jitter_loss_db = {min(clean) - min(jittered):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
