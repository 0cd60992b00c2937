# Oscillator bench: calibration mode on transistors, started by one cal_bit kick

import sys

import numpy as np

from bunif import bench, measure, spice

CYCLES = 160
KICK_CYCLE = 20
SETTLED_CYCLE = 80
# The input tone stays on, because a real receiver may see a signal at start-up
# and the input resistors must then be parked on vcm.
TONE = bench.NOTCH + 160e3


def main():
    context = spice.environment()
    folder = context["dir"]
    vdd = context["vdd"]
    code = bench.RESET_CODE

    # Read the AC notch at the reset code
    notch = bench.ac_table(context, folder / "ac", [code])[code]["notch_hz"]
    print(f"ac notch at code {code}: {notch / 1e6:.4f} MHz", flush=True)

    # Enter calibration mode two cycles ahead of the kick, as the engine does
    kick = (KICK_CYCLE + 0.5) * bench.PERIOD
    mode_on = (KICK_CYCLE - 2 + 0.5) * bench.PERIOD
    vectors = bench.transient(context, folder / "tran", "oscillator", code, CYCLES,
                              ["v(xdut.outp)", "v(xdut.outn)"], amplitude=0.5 * bench.FULL_SCALE,
                              frequency=TONE, cal_bit_flip_ns=kick * 1e9, mode_on_ns=mode_on * 1e9)
    time = vectors["time"]
    differential = vectors["v(xdut.outp)"] - vectors["v(xdut.outn)"]

    # Measure the settled oscillation
    settled = SETTLED_CYCLE * bench.PERIOD
    frequency, amplitude = bench.oscillation(time, differential, settled)
    start = bench.envelope_start(time, differential, kick, amplitude)

    # Count dout edges over the settled part
    bits = bench.bits(vectors, vdd, CYCLES)[SETTLED_CYCLE:]
    edges = int(np.count_nonzero(np.diff(bits)))
    expected = 2 * frequency * bench.PERIOD * (bits.size - 1)

    print(f"oscillation: {frequency / 1e6:.4f} MHz, {edges} dout edges where {expected:.1f} are expected", flush=True)
    print(f"start_cycles = {start:.1f}")
    print(f"freq_error_pct = {100 * (frequency - notch) / notch:.4f}")
    print(f"amplitude_mv = {1e3 * amplitude / 2:.1f}")
    print(f"dout_edge_error = {edges - expected:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
