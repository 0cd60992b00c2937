# Long spectrum: SNDR of the transistor modulator over 1,024 kept cycles

import sys

import numpy as np

from bunif import bench, measure, spice

CYCLES = 1124
KEEP = 1024
TONE = bench.NOTCH + 160e3
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)


def main():
    context = spice.environment()
    folder = context["dir"]

    # Find the trim code on the AC table
    table = bench.ac_table(context, folder / "ac")
    code = bench.best_code(table)
    print(f"trim search: code {code} puts the notch at {table[code]['notch_hz'] / 1e6:.4f} MHz", flush=True)

    # Run the modulator with the -6 dBFS tone
    vectors = bench.transient(context, folder / "tran", "spectrum", code, CYCLES,
                              amplitude=0.5 * bench.FULL_SCALE, frequency=TONE, attempts=bench.TRAPEZOIDAL_ATTEMPTS)
    bits = bench.bits(vectors, context["vdd"], CYCLES)[CYCLES - KEEP:]
    np.savetxt(folder / "bits.txt", bits, fmt="%d")

    sndr = measure.sndr_db(bits, TONE, bench.FS, BAND)
    print(f"trim_code = {code}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"spectrum bench failed: {error}", file=sys.stderr)
        sys.exit(1)
