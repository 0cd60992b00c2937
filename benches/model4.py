# Bunif4 model bench: calibration from reset, both notches at the code found, and model SNDR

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


def noise_dbfs(density):
    """Input-referred noise over the band against a full-scale sine."""
    full_scale_rms = 2 * bench.FULL_SCALE / math.sqrt(2)
    return 20 * math.log10(density * math.sqrt(BAND[1] - BAND[0]) / full_scale_rms)


def tone_sndr(image, folder, parameters_path, code, level_dbfs, index, offset):
    tone = bench.NOTCH + offset
    amplitude = 2 * bench.FULL_SCALE * 10 ** (level_dbfs / 20)
    _, bits = model.run_model(image, folder / f"tone_{-level_dbfs}_{index}", parameters_path, "modulate",
                              SETTLE + CYCLES, code=code, amplitude=amplitude, frequency=tone, model_seed=index + 1)
    sndr = measure.sndr_db(bits[SETTLE:SETTLE + CYCLES], tone, bench.FS, BAND)
    print(f"{level_dbfs} dBFS, tone {offset / 1e3:+8.2f} kHz: SNDR {sndr:.2f} dB", flush=True)
    return sndr


def sndr_over_offsets(image, folder, parameters_path, code):
    runs = [(level, index, offset) for level in LEVELS_DBFS for index, offset in enumerate(model.OFFSETS_HZ)]
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = list(pool.map(lambda run: tone_sndr(image, folder, parameters_path, code, *run), runs))
    return {level: [sndr for (run_level, _, _), sndr in zip(runs, figures) if run_level == level]
            for level in LEVELS_DBFS}


def main():
    context = spice.environment()
    folder = context["dir"]

    # Take the parameters from block simulations
    table, parameters = model4.simulate_block_parameters(context, folder / "blocks")
    for code in sorted(table):
        first, second = table[code][1], table[code][2]
        print(f"code {code:2d}: resonator 1 {first['notch_hz'] / 1e6:.4f} MHz, zeta {first['zeta']:+.5f}; "
              f"resonator 2 {second['notch_hz'] / 1e6:.4f} MHz, zeta {second['zeta']:+.5f}", flush=True)
    worst = {resonator: model4.worst_damping(table, resonator) for resonator in (1, 2)}
    for resonator, (worst_code, zeta) in worst.items():
        print(f"resonator {resonator}: worst damping {zeta:+.5f} at code {worst_code}", flush=True)
    parameters_path = model4.write_parameters(parameters, folder / "model.params",
                                              f"block simulations at {context['corner']} {context['seed']}".strip())
    image = model4.compile_model(folder / "image")

    # Calibrate from reset
    code, cycles, error = model.calibrate(image, folder / "calibrate", parameters_path)
    print(f"calibration: code {code} after {cycles} cycles, error flag {error}", flush=True)
    if error:
        raise model.ModelError("the engine found no usable oscillation on the model")

    # Judge the code found on both cores' AC
    best = model4.best_code(table)
    notch = {resonator: bench.error_pct(table[code][resonator]["notch_hz"]) for resonator in (1, 2)}

    # Run the eight tone offsets at both levels
    sndr = sndr_over_offsets(image, folder, parameters_path, code)

    print(f"calibrated_code = {code}")
    print(f"best_code = {best}")
    print(f"step_error = {abs(code - best)}")
    print(f"cycles = {cycles}")
    for resonator in (1, 2):
        print(f"notch{resonator}_error_pct = {abs(notch[resonator]):.3f}")
        print(f"notch{resonator}_signed_pct = {notch[resonator]:.3f}")
        print(f"zeta{resonator} = {table[code][resonator]['zeta']:.5f}")
    for resonator, (worst_code, zeta) in worst.items():
        print(f"zeta{resonator}_worst = {zeta:.5f}")
        print(f"zeta{resonator}_worst_code = {worst_code}")
    print(f"sndr_db = {min(sndr[-6]):.2f}")
    print(f"sndr_median_db = {statistics.median(sndr[-6]):.2f}")
    print(f"sndr_30_db = {min(sndr[-30]):.2f}")
    print(f"sndr_30_median_db = {statistics.median(sndr[-30]):.2f}")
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
