# Bunif4 model bench: calibration from reset, both notches at the code found, model SNDR and overload

import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

from bunif import bench, measure, model, model4, spice

CYCLES = 16384
SETTLE = 512
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)
LEVELS_DBFS = (-6, -30)
# Two Icarus runs at once, so the bench keeps to its share of the machine
WORKERS = 2
# Overload: each -6 dBFS record goes on with a 0 dBFS burst of 200 cycles and
# another 16,384 cycles at -6 dBFS, judged by bunif.model4.recovered_envelope,
# and the SNDR of the 16,384 cycles after the burst is held to the model_sndr
# limit.
BURST = 200


def noise_dbfs(density):
    """Input-referred noise over the band against a full-scale sine."""
    full_scale_rms = 2 * bench.FULL_SCALE / math.sqrt(2)
    return 20 * math.log10(density * math.sqrt(BAND[1] - BAND[0]) / full_scale_rms)


def tone_sndr(image, folder, parameters_path, code, level_dbfs, index, offset):
    """SNDR of a clean record; at -6 dBFS also the overload figures of the burst that follows it."""
    tone = bench.NOTCH + offset
    amplitude = model4.FULL_SCALE_V * 10 ** (level_dbfs / 20)
    run = folder / f"tone_{-level_dbfs}_{index}"
    settings = dict(code=code, amplitude=amplitude, frequency=tone, model_seed=index + 1)
    cycles = SETTLE + CYCLES
    if level_dbfs == -6:
        cycles += BURST + CYCLES
        settings.update(burst_start=SETTLE + CYCLES, burst_cycles=BURST, burst_amplitude=model4.FULL_SCALE_V,
                        envelope=(run / "envelope.txt").resolve())
    _, bits = model.run_model(image, run, parameters_path, "modulate", cycles, **settings)
    if bits.size != cycles:
        raise model.ModelError(f"model run in {run.name} wrote {bits.size} decisions, not {cycles}")
    sndr = measure.sndr_db(bits[SETTLE:SETTLE + CYCLES], tone, bench.FS, BAND)
    print(f"{level_dbfs} dBFS, tone {offset / 1e3:+8.2f} kHz: SNDR {sndr:.2f} dB", flush=True)
    if level_dbfs != -6:
        return sndr, None
    after = SETTLE + CYCLES + BURST
    overload = {"sndr_db": measure.sndr_db(bits[after:after + CYCLES], tone, bench.FS, BAND)}
    envelope = model4.read_envelope(run / "envelope.txt", cycles)
    clean = envelope[SETTLE:SETTLE + CYCLES].max(axis=0)
    burst = envelope[SETTLE + CYCLES:after].max(axis=0)
    held = model4.recovered_envelope(envelope, after)
    for resonator in (1, 2):
        # The model's outputs are differential; the printed swing is a side's
        overload[f"res{resonator}_swing_v"] = 0.5 * clean[resonator - 1]
        overload[f"res{resonator}_ratio"] = held[resonator - 1] / clean[resonator - 1]
    print(f"overload, tone {offset / 1e3:+8.2f} kHz: clean peaks {0.5 * clean[0]:.4f} and {0.5 * clean[1]:.4f} V a side, "
          f"burst {burst[0] / clean[0]:.2f} and {burst[1] / clean[1]:.2f} of them, envelope from cycle {model4.OVERLOAD_RECOVERY} "
          f"after {overload['res1_ratio']:.3f} and {overload['res2_ratio']:.3f} of them; "
          f"SNDR after {overload['sndr_db']:.2f} dB", flush=True)
    return sndr, overload


def worst_overload(runs):
    """The lowest SNDR after the burst, and each resonator's largest swing and envelope ratio, over the offsets."""
    if not runs:
        raise measure.MeasurementError("no overload runs to judge")
    keys = ["res1_swing_v", "res2_swing_v", "res1_ratio", "res2_ratio"]
    return {"sndr_db": min(run["sndr_db"] for run in runs), **{key: max(run[key] for run in runs) for key in keys}}


def sndr_over_offsets(image, folder, parameters_path, code):
    runs = [(level, index, offset) for level in LEVELS_DBFS for index, offset in enumerate(model.OFFSETS_HZ)]
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = list(pool.map(lambda run: tone_sndr(image, folder, parameters_path, code, *run), runs))
    sndr = {level: [figure[0] for (run_level, _, _), figure in zip(runs, figures) if run_level == level]
            for level in LEVELS_DBFS}
    overload = [figure[1] for (run_level, _, _), figure in zip(runs, figures) if run_level == -6]
    return sndr, overload


def main():
    context = spice.environment()
    folder = context["dir"]

    # Take the parameters from block simulations, calibrate and judge both notches
    _, parameters, parameters_path, image, code, figures = model4.calibrated(context, folder)

    # Run the eight tone offsets at both levels
    sndr, overload = sndr_over_offsets(image, folder, parameters_path, code)

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"sndr_db = {min(sndr[-6]):.2f}")
    print(f"sndr_median_db = {statistics.median(sndr[-6]):.2f}")
    print(f"sndr_30_db = {min(sndr[-30]):.2f}")
    print(f"sndr_30_median_db = {statistics.median(sndr[-30]):.2f}")
    worst = worst_overload(overload)
    print(f"overload_sndr_db = {worst['sndr_db']:.2f}")
    for resonator in (1, 2):
        print(f"swing_res{resonator}_v = {worst[f'res{resonator}_swing_v']:.4f}")
        print(f"overload_res{resonator}_ratio = {worst[f'res{resonator}_ratio']:.3f}")
    print(f"input_noise_nv_rthz = {1e9 * parameters['input_noise_vrthz']:.2f}")
    print(f"input_noise_dbfs = {noise_dbfs(parameters['input_noise_vrthz']):.2f}")
    print(f"clip_v = {parameters['res1_clip_v']:.4f}")
    print(f"f1_delay_ns = {parameters['f1_delay_ns']:.3f}")
    print(f"f2_delay_ns = {parameters['f2_delay_ns']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
