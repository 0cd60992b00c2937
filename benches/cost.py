# Cost of a clocked modulator cycle

import argparse
import os
import re
import sys
import time

from bunif import bench, spice

# Code 13 is the best code of the long typical record, and Bunif4's best on
# both cores' AC at typical. A fixed code keeps the AC table out of the run,
# and any code near the notch costs the same.
MODULATORS = {
    "bunif": {"code": 13, "files": bench.MODULATOR_FILES, "subcircuit": "bunif_mod",
              "attempts": bench.TRAPEZOIDAL_ATTEMPTS},
    "bunif4": {"code": 13, "files": ("spice/bunif4_mod.spice",), "subcircuit": "bunif4_mod",
               "attempts": bench.FOURTH_ORDER_ATTEMPTS},
}
CYCLES = 24
TONE = bench.NOTCH + 160e3

# rusage lines and the names they are printed under
USAGE = {
    "transient analysis time": "tran_s",
    "accepted timepoints": "accepted",
    "rejected timepoints": "rejected",
    "transient iterations": "iterations",
    "circuit equations": "equations",
    "transient load time": "load_s",
    "transient factor time": "factor_s",
    "transient solve time": "solve_s",
    "transient trunc time": "trunc_s",
}


def read_usage(log):
    """rusage figures of the transient, by their short names."""
    usage = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z -]+?)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1).strip().lower() in USAGE:
            usage[USAGE[match.group(1).strip().lower()]] = float(match.group(2))
    missing = sorted(set(USAGE.values()) - set(usage))
    if missing:
        raise spice.SimulationError("rusage figures missing from the log: " + ", ".join(missing))
    return usage


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solver cost of a clocked modulator cycle")
    parser.add_argument("--modulator", choices=sorted(MODULATORS), default="bunif")
    modulator = MODULATORS[parser.parse_args(argv).modulator]
    code = modulator["code"]
    context = spice.environment()
    folder = context["dir"] / "tran"
    periods = CYCLES + 2
    start = time.monotonic()

    # Run the modulator with the -6 dBFS tone and print the solver's usage
    print(f"cost: {CYCLES} cycles after reset at code {code}, corner {context['corner']}, "
          f"load average {os.getloadavg()[0]:.1f}", flush=True)
    text = bench.testbench(code, amplitude=0.5 * bench.FULL_SCALE, frequency=TONE, subcircuit=modulator["subcircuit"])
    vectors = bench.run_transient(context, folder, "cost", text, ["option noinit", "save v(dout) v(clk)"],
                                  ["rusage all", "write cost.raw"], periods, modulator["files"], modulator["attempts"])
    log = (folder / "cost.log").read_text()
    usage = read_usage(log)
    print(f"cost: transient done, load average {os.getloadavg()[0]:.1f}", flush=True)

    # Name the options that the run ended on, since a fallback costs more
    deck = (folder / "cost.sp").read_text()
    options = [line for line in deck.splitlines() if line.startswith(".options")][-1]
    tran = [line for line in deck.splitlines() if line.startswith("tran ")][-1]
    attempt = [attempt_options for attempt_options, _ in modulator["attempts"]].index(options)
    print(f"cost: finished on attempt {attempt + 1} ({options}; {tran})", flush=True)

    # Check that the loop ran through every cycle
    bits = bench.bits(vectors, context["vdd"], CYCLES)
    print(f"cost: {len(bits)} bits, {int((bits > 0).sum())} ones", flush=True)

    # Report per simulated clock period, the reset periods included
    total = usage["tran_s"]
    print(f"cost_attempt = {attempt + 1}")
    print(f"seconds_per_cycle = {usage['tran_s'] / periods:.3f}")
    print(f"points_per_cycle = {usage['accepted'] / periods:.1f}")
    print(f"rejected_per_cycle = {usage['rejected'] / periods:.1f}")
    print(f"iterations_per_point = {usage['iterations'] / usage['accepted']:.2f}")
    print(f"equations = {usage['equations']:.0f}")
    print(f"wall_seconds_per_cycle = {(time.monotonic() - start) / periods:.3f}")
    print(f"load_share = {usage['load_s'] / total:.3f}")
    print(f"factor_share = {usage['factor_s'] / total:.3f}")
    print(f"solve_share = {usage['solve_s'] / total:.3f}")
    print(f"trunc_share = {usage['trunc_s'] / total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"cost bench failed: {error}", file=sys.stderr)
        sys.exit(1)
