# Calibration bench: the engine on the model from reset, judged on the extracted core's AC table

import sys

import numpy as np

from bunif import bench, measure, model, spice


def main():
    context = spice.environment()
    folder = context["dir"]

    # Sweep the notch over every code and take the model's parameters
    table, parameters = model.simulate_block_parameters(context, folder / "blocks")
    for code in sorted(table):
        entry = table[code]
        print(f"code {code:2d}: notch {entry['notch_hz'] / 1e6:.4f} MHz, zeta {entry['zeta']:.5f}", flush=True)
    best = bench.best_code(table)

    zeta = np.array([table[code]["zeta"] for code in table])
    if not np.all(np.isfinite(zeta)):
        raise spice.SimulationError("the damping could not be read at every code")
    _, worst_zeta = measure.worst(list(zeta), "abs")

    # Run the engine on the model from reset
    parameters_path = model.write_parameters(parameters, folder / "model.params",
                                             f"block simulations at {context['corner']} {context['seed']}".strip())
    image = model.compile_model(folder / "image")
    code, cycles, error = model.calibrate(image, folder / "calibrate", parameters_path)
    print(f"engine: code {code} after {cycles} cycles, error flag {error}", flush=True)
    if error:
        raise model.ModelError("the engine found no usable oscillation on the model")

    # Judge the code found on the extracted core
    found = bench.error_pct(table[code]["notch_hz"])
    untrimmed = bench.error_pct(table[bench.RESET_CODE]["notch_hz"])
    print(f"calibrated_code = {code}")
    print(f"best_code = {best}")
    print(f"step_error = {abs(code - best)}")
    print(f"cycles = {cycles}")
    print(f"notch_error_pct = {abs(found):.3f}")
    print(f"notch_signed_pct = {found:.3f}")
    print(f"untrimmed_error_pct = {abs(untrimmed):.3f}")
    print(f"untrimmed_signed_pct = {untrimmed:.3f}")
    print(f"best_code_margin = {min(best, bench.CODES - 1 - best)}")
    print(f"best_code_error_pct = {bench.error_pct(table[best]['notch_hz']):.3f}")
    print(f"zeta_worst = {worst_zeta:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
