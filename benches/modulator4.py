# Bunif4 modulator bench: trim code, tone, SNDR, F1 DAC current and power on transistors

import argparse
import pathlib
import re
import sys

import numpy as np

from bunif import bench, measure, spice

FILES = ("spice/bunif4_mod.spice",)
SUBCIRCUIT = "bunif4_mod"
CYCLES = 500
DISCARD = 100
TONE = bench.NOTCH + 160e3
BAND = (bench.NOTCH - 250e3, bench.NOTCH + 250e3)

# F DAC taps at scale 1: unit counts and signs, and the 720 kohm unit
F_UNITS = (2, 5, 7, 8, 7, 5, 2)
F_UNIT_OHMS = 720e3
TAPS = tuple(f"{bus}{tap}" for bus in "abc" for tap in range(7))
TAP_BARS = tuple(f"{net}b" for net in TAPS)


def stopped_modulator(path=FILES[0]):
    """Bunif4's netlist without its delay line, whose tap nets become ports."""
    text = (spice.ROOT / path).read_text()
    match = re.search(rf"^\.subckt\s+{SUBCIRCUIT}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    delay = re.findall(r"^xdelay\s.*\bbunif_delay7\s*$", text, re.MULTILINE)
    if not match or len(delay) != 1:
        raise spice.SimulationError(f"{path}: no {SUBCIRCUIT} subcircuit with one delay line")
    end = re.search(r"^\.ends\b", text[match.end():], re.MULTILINE)
    if not end:
        raise spice.SimulationError(f"{path}: {SUBCIRCUIT} has no .ends")
    body = text[match.end():match.end() + end.start()].replace(delay[0], "")
    nets = set()
    for line in body.splitlines():
        line = line.split(";")[0]
        if line.strip() and not line.lstrip().startswith("*"):
            nets.update(line.split()[1:])
    missing = [net for net in TAPS + TAP_BARS if net not in nets]
    if missing:
        raise spice.SimulationError(f"{path}: the DACs do not read the taps " + ", ".join(missing))
    ports = [port for port in match.group(1).split() if port in nets] + list(TAPS + TAP_BARS)
    return "\n".join([f".subckt bunif4_stopped {' '.join(ports)}", body.strip(), ".ends bunif4_stopped"]), ports


def ac_deck(vdd, codes, points, start, stop):
    """Both cores' responses with the clock stopped and the taps at their reset levels."""
    subcircuit, ports = stopped_modulator()
    lines = [subcircuit, "", f".param {bench.code_params(bench.RESET_CODE)} osc_on=0 cal_on=0", "",
             *bench.SUPPLIES_TEXT, "",
             "* differential input from 50 ohm",
             f"vinp inp_source 0 dc {bench.VCM} ac 0.5", f"vinn inn_source 0 dc {bench.VCM} ac 0.5 180",
             "rinp inp_source inp 50", "rinn inn_source inn 50", "",
             "* stopped clock and controls",
             "vclk clk 0 0", "vosc osc 0 0", "vcal cal_mode 0 0"]
    for bit in range(5):
        lines += [f"vd{bit} d{bit}_source 0 {{vdd*b{bit}}}", f"rd{bit} d{bit}_source d{bit} 50"]
    lines += ["", "* delay line taps in reset"]
    lines += [f"vtap_{net} {net} 0 0" for net in TAPS] + [f"vtap_{net} {net} 0 {vdd}" for net in TAP_BARS]
    lines += ["", "xdut " + " ".join("0" if port == "vss" else port for port in ports) + " bunif4_stopped",
              f".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}", bench.STOPPED_OPTIONS,
              ".control", "set wr_singlescale", "set wr_vecnames", "option noinit", "op"]
    for code in codes:
        # alter the code sources, because alterparam does not reach source values
        lines += [f"alter vd{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(5)]
        lines += [f"ac lin {points} {start} {stop}",
                  "let one = v(xdut.x1p) - v(xdut.x1n)", "let two = v(xdut.x2p) - v(xdut.x2n)",
                  f"wrdata ac4_{code}.txt one two", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_ac4(path):
    """Frequency, resonator 1 from the input, and resonator 2 from resonator 1's output."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: expected frequency with two complex columns")
    one = data[:, 1] + 1j * data[:, 2]
    two = data[:, 3] + 1j * data[:, 4]
    if np.any(np.abs(one) == 0):
        raise spice.SimulationError(f"{path}: resonator 1 has no response")
    return data[:, 0], one, two / one


def notch_table(context, folder, codes=range(bench.CODES), start=4e6, stop=16e6, points=241):
    """Natural frequency and damping of both cores at every code, from one AC run."""
    folder = pathlib.Path(folder)
    body = ac_deck(context["vdd"], codes, points, start, stop)
    spice.run(spice.deck("Bunif4 resonator ac table", context, body, FILES), "ac4", folder)
    table = {}
    for code in codes:
        frequency, one, two = read_ac4(folder / f"ac4_{code}.txt")
        table[code] = (bench.resonance(frequency, one), bench.resonance(frequency, two))
    return table


def best_code(table):
    """The code that puts the worse of the two notches nearest fs/4."""
    return min(table, key=lambda code: max(abs(fit["notch_hz"] - bench.NOTCH) for fit in table[code]))


def fdac_current(vectors, prefix="xdut.xfdac1", vp="xdut.v1p", vn="xdut.v1n"):
    """Differential current of a 7-tap F DAC, from the voltage across each tap string."""
    total = 0
    for tap, units in enumerate(F_UNITS):
        ohms = F_UNIT_OHMS / units
        to_p, to_n = ("h", "l") if tap % 2 == 0 else ("l", "h")
        into_p = vectors[f"v({prefix}.d{tap}{to_p})"] - vectors[f"v({vp})"]
        into_n = vectors[f"v({prefix}.d{tap}{to_n})"] - vectors[f"v({vn})"]
        total = total + (into_p - into_n) / ohms
    return total


def fdac_saves(prefix="xdut.xfdac1", vp="xdut.v1p", vn="xdut.v1n"):
    nodes = [f"{prefix}.d{tap}{side}" for tap in range(7) for side in "hl"]
    return [f"v({node})" for node in nodes + [f"{prefix}.vfp", f"{prefix}.vfn", vp, vn]]


def peaks(vectors, start):
    """Largest excursion of each resonator output from its own mean, per side, after start."""
    keep = vectors["time"] >= start
    result = {}
    for name in ("x1", "x2"):
        differential = vectors[f"v(xdut.{name}p)"][keep] - vectors[f"v(xdut.{name}n)"][keep]
        result[name] = 0.5 * float(np.max(np.abs(differential - np.mean(differential))))
    return result


def fs4_share(bits):
    """Share of bit pairs two apart that differ, about 1 for a loop tracking fs/4."""
    bits = np.asarray(bits)
    return float(np.mean(bits[2:] != bits[:-2]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bunif4 transistor tone at one corner")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles after reset (default 500)")
    parser.add_argument("--discard", type=int, default=DISCARD, help="cycles dropped before the kept record")
    parser.add_argument("--spectrum", action="store_true", help="bits and SNDR only, for long records")
    options = parser.parse_args(argv)
    cycles, discard = options.cycles, options.discard
    if not 0 < discard < cycles:
        raise measure.MeasurementError(f"cannot drop {discard} of {cycles} cycles")
    context = spice.environment()
    folder = context["dir"]
    vdd = context["vdd"]

    # Find the trim code on both cores' AC
    table = notch_table(context, folder / "ac")
    code = best_code(table)
    one, two = table[code]
    print(f"trim search: code {code} puts resonator 1 at {one['notch_hz'] / 1e6:.4f} MHz "
          f"and resonator 2 at {two['notch_hz'] / 1e6:.4f} MHz", flush=True)

    # Run the modulator with the -6 dBFS tone
    saves = [] if options.spectrum else fdac_saves() + [f"v(xdut.{net})" for net in ("x1p", "x1n", "x2p", "x2n")]
    vectors = bench.transient(context, folder / "tran", "modulator4", code, cycles, saves, files=FILES,
                              subcircuit=SUBCIRCUIT, amplitude=0.5 * bench.FULL_SCALE, frequency=TONE)
    bits = bench.bits(vectors, vdd, cycles)
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    kept = bits[discard:]
    print(f"trim_code = {code}")
    print(f"kept {kept.size} of {cycles} cycles; fs/4 share {fs4_share(kept):.3f}", flush=True)

    # Measure the recovered tone and the SNDR of the kept cycles
    if kept.size == 400:
        print(f"tone_error_db = {measure.tone_error_db(kept):.3f}")
    if kept.size >= 400:
        print(f"sndr_db = {measure.sndr_db(kept, TONE, bench.FS, BAND):.2f}")
    else:
        print(f"{kept.size} kept cycles: no tone or SNDR figures", flush=True)
    if options.spectrum:
        return

    # Compare the F1 DAC current with the unfiltered bitstream's through the same conductance
    edges = bench.decision_instants(vectors, vdd, cycles)
    swing = peaks(vectors, edges[discard])
    drive = float(np.mean(vectors["v(xdut.xfdac1.vfp)"] - vectors["v(xdut.xfdac1.vfn)"]))
    conductance = sum(F_UNITS) / F_UNIT_OHMS
    reference = measure.nrz_reference(kept, drive * conductance, bench.PERIOD, edges[discard], taps=1)
    ratio = measure.dac_rms_ratio((vectors["time"], fdac_current(vectors)), reference,
                                  reference.time[0], reference.time[-1])
    print(f"dac_rms_ratio = {ratio:.4f}")
    print(f"power_mw = {bench.power(vectors, vdd):.4f}")
    print(f"x1_peak_v = {swing['x1']:.4f}")
    print(f"x2_peak_v = {swing['x2']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"modulator4 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
