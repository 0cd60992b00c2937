# Calibration bench: notch and damping at every trim code

import sys

import numpy as np

from bunif import bench, measure, spice


def main():
    context = spice.environment()
    folder = context["dir"]

    # Sweep the notch over every code
    table = bench.ac_table(context, folder / "ac")
    for code in sorted(table):
        entry = table[code]
        print(f"code {code:2d}: notch {entry['notch_hz'] / 1e6:.4f} MHz, zeta {entry['zeta']:.5f}", flush=True)
    best = bench.best_code(table)

    zeta = np.array([table[code]["zeta"] for code in table])
    if not np.all(np.isfinite(zeta)):
        raise spice.SimulationError("the damping could not be read at every code")
    _, worst_zeta = measure.worst(list(zeta), "abs")

    print(f"best_code = {best}")
    print(f"best_code_margin = {min(best, bench.CODES - 1 - best)}")
    print(f"best_code_error_pct = {bench.error_pct(table[best]['notch_hz']):.3f}")
    print(f"untrimmed_error_pct = {bench.error_pct(table[bench.RESET_CODE]['notch_hz']):.3f}")
    print(f"code0_notch_mhz = {table[0]['notch_hz'] / 1e6:.4f}")
    print(f"code31_notch_mhz = {table[bench.CODES - 1]['notch_hz'] / 1e6:.4f}")
    print(f"zeta_worst = {worst_zeta:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
