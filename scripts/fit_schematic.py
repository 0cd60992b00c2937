#!/usr/bin/env python3
# Compensation taps from impulse responses simulated on the schematic at typical

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bunif import bench, fcdac, fit, spice  # noqa: E402

ROOT = spice.ROOT
SAMPLES = 64
FLIP_CYCLE = 20
K0_UNITS = 4
MAX_UNITS = 64
FCDAC = ROOT / "spice" / "bunif_fcdac.spice"
CELLS = ("bunif_res", "bunif_opamp", "bunif_trim", "bunif_comp", "bunif_fdac", "bunif_fcdac", "bunif_delay")
MODELS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))


def typical_context(folder):
    """The header and cell netlist of a typical-corner run, as signoff writes them."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    header = ["* tt", *(f".lib {models / name} {section}" for name, section in MODELS),
              ".temp 27", ".param vdd=1.2"]
    cells = [f".include {kit / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    cells += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in CELLS]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    return {"header": folder / "header.spice", "netlist": folder / "cells.spice", "vdd": 1.2, "dir": folder}


def resonator_response(context, code):
    """Resonator output at each decision instant for one bit, by a step of cal_bit."""
    # cal_bit rises half a period before edge FLIP_CYCLE, which captures it in
    # place of a decision made one edge earlier
    flip_ns = FLIP_CYCLE * bench.PERIOD * 1e9
    cycles = FLIP_CYCLE + SAMPLES + 4
    vectors = bench.transient(context, context["dir"] / "step", "step", code, cycles,
                              ["v(xdut.outp)", "v(xdut.outn)"], cal_mode=1, cal_bit_flip_ns=flip_ns)
    edges = bench.decision_instants(vectors, context["vdd"], cycles)
    differential = vectors["v(xdut.outp)"] - vectors["v(xdut.outn)"]
    sampled = np.interp(edges, vectors["time"], differential)
    decision = FLIP_CYCLE - 1
    return (sampled[decision: decision + SAMPLES] - sampled[decision - 1: decision + SAMPLES - 1]) / 2


def write_counts(counts, signs, note):
    """Rewrite the fitted strings between their marker lines."""
    text = FCDAC.read_text()
    begin, end = "* fitted taps begin", "* fitted taps end"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{FCDAC.name}: fitted-tap markers missing")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    block = fcdac.strings(counts, signs, note)
    FCDAC.write_text(head + begin + "\n" + block + end + tail)


def main():
    context = typical_context(ROOT / "build" / "fit")

    # Pick the operating code from the AC table
    table = bench.ac_table(context, context["dir"] / "ac")
    code = bench.best_code(table)
    print(f"fitting at code {code}, notch {table[code]['notch_hz'] / 1e6:.4f} MHz", flush=True)

    # Build the basis from the simulated resonator response
    response = resonator_response(context, code)
    basis = np.zeros((5, SAMPLES))
    basis[0] = response
    for tap, delay in enumerate(fit.FC_DELAYS):
        basis[1 + tap, delay] = 1.0

    # Fit and round to units
    result = fit.fit(basis, SAMPLES)
    if result.weights[0] >= 0:
        raise SystemExit("the resonator path would close a positive loop: check the loop polarity")
    conversion = 1 / (bench.VREFP - bench.VREFN)
    rounding = fit.round_to_units(result.weights, conversion, K0_UNITS, MAX_UNITS, basis)
    signs = np.sign(result.weights[1:] / result.weights[0]).astype(int)
    print("weights " + " ".join(f"{w:+.5f}" for w in result.weights), flush=True)
    print(f"fit error {result.error_pct:.3f}%, after rounding {rounding.error_pct:.3f}%", flush=True)
    print("unit counts k0 " + " ".join(str(c) for c in rounding.counts), flush=True)

    note = (f"Fitted by make fit on the schematic at tt, code {code}: NTF error "
            f"{result.error_pct:.2f}% of its peak, {rounding.error_pct:.2f}% after rounding.")
    write_counts(rounding.counts, signs, note)
    print(f"wrote {FCDAC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
