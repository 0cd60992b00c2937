#!/usr/bin/env python3
# Bunif datasheet

import csv
import pathlib
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bunif import bench, fit, measure, model  # noqa: E402

RUN = ROOT / "build" / "signoff" / "bunif"
CORE_RUN = ROOT / "build" / "signoff" / "bunif_core"
SCRATCH = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LEVELS_DBFS = (-60, -50, -40, -30, -20, -12, -6, -3, -1)
SPECTRUM_OFFSET = 80 * model.BIN_HZ


class DatasheetError(RuntimeError):
    pass


def require(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing; run make check first")
    return path


def figures(path):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", require(path).read_text(), re.MULTILINE)}


def bench_log(bench_name, where):
    return RUN / "spec" / bench_name / where / "command.log"


def run_name():
    stamp = require(ROOT / "build" / "check_commit.txt").read_text().split()
    if not stamp:
        raise DatasheetError("build/check_commit.txt is empty")
    return f"`make check` on commit {stamp[0]}" + (" with local changes" if "dirty" in stamp[1:] else "")


# Plots

def plot_notch(path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        text = require(bench_log("calibration", corner)).read_text()
        rows = re.findall(r"^code\s+(\d+): notch (\S+) MHz", text, re.MULTILINE)
        if len(rows) != bench.CODES:
            raise DatasheetError(f"the calibration record at {corner} holds {len(rows)} codes")
        codes = np.array([int(code) for code, _ in rows])
        notch = np.array([float(value) for _, value in rows])
        found = int(figures(bench_log("calibration", corner))["calibrated_code"])
        line, = axes.plot(codes, notch, marker=".", label=corner)
        axes.plot(found, notch[codes == found][0], marker="o", markersize=9, fillstyle="none", color=line.get_color())
    axes.axhline(bench.NOTCH / 1e6, color="black", linewidth=0.8)
    axes.axhspan(bench.NOTCH * 0.985 / 1e6, bench.NOTCH * 1.015 / 1e6, color="grey", alpha=0.2)
    axes.set_xlabel("trim code")
    axes.set_ylabel("notch (MHz)")
    axes.set_title("Extracted core AC notch, calibrated codes circled")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_offsets(path):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        text = require(bench_log("model", corner)).read_text()
        clean = re.findall(r"^tone\s+(\S+) kHz: SNDR (\S+) dB$", text, re.MULTILINE)
        if len(clean) != len(model.OFFSETS_HZ):
            raise DatasheetError(f"the model record at {corner} holds {len(clean)} tone offsets")
        offsets = np.array([float(offset) for offset, _ in clean])
        order = np.argsort(offsets)
        axes.plot(offsets[order], np.array([float(value) for _, value in clean])[order], marker="o", label=corner)
    axes.axhline(36, color="black", linewidth=0.8)
    axes.set_xlabel("tone offset from fs/4 (kHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR at -6 dBFS after calibration")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def model_runs(parameters_path, code):
    """The model's level sweep and long spectrum at the typical corner's parameters and calibrated code."""
    image = model.compile_model(SCRATCH / "image")
    tone = bench.NOTCH + SPECTRUM_OFFSET
    full_scale = 2 * bench.FULL_SCALE
    sweep = []
    for level in LEVELS_DBFS:
        amplitude = full_scale * 10 ** (level / 20)
        _, bits = model.run_model(image, SCRATCH / f"level_{-level}", parameters_path, "modulate", 512 + 16384,
                                  code=code, amplitude=amplitude, frequency=tone)
        sweep.append(measure.sndr_db(bits[512:], tone, bench.FS, (bench.NOTCH - 250e3, bench.NOTCH + 250e3)))
        print(f"model at {level} dBFS: SNDR {sweep[-1]:.2f} dB", flush=True)
    ideal = ideal_levels(tone)
    _, bits = model.run_model(image, SCRATCH / "spectrum", parameters_path, "modulate", 512 + 16384,
                              code=code, amplitude=full_scale / 2, frequency=tone)
    figures_, _ = model.run_model(image, SCRATCH / "calibrate", parameters_path, "calibrate", 9000)
    trace = re.findall(r"^trace (\d+) (\d+) (\d) (\d)$", (SCRATCH / "calibrate" / "run.log").read_text(), re.MULTILINE)
    if not trace or "code" not in figures_:
        raise DatasheetError("the model's calibration run left no trace")
    return np.array(sweep), ideal, bits[512:], np.array([[int(field) for field in row] for row in trace])


def ideal_levels(tone):
    """SNDR of the target NTF's own one-bit loop, noiseless, on the same tone and record."""
    n = np.arange(512 + 16384)
    sweep = []
    for level in LEVELS_DBFS:
        bits = fit.ideal_loop_bits(10 ** (level / 20) * np.sin(2 * np.pi * tone / bench.FS * n))
        sweep.append(measure.sndr_db(bits[512:], tone, bench.FS, (bench.NOTCH - 250e3, bench.NOTCH + 250e3)))
        print(f"ideal loop at {level} dBFS: SNDR {sweep[-1]:.2f} dB", flush=True)
    return np.array(sweep)


def plot_levels(path, sweep, ideal):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(LEVELS_DBFS, sweep, marker="o", label="model, typical corner")
    axes.plot(LEVELS_DBFS, ideal, marker="s", linestyle="--", color="grey", label="ideal loop of the NTF, no noise")
    axes.legend(fontsize=8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR against level, tone at fs/4 + {SPECTRUM_OFFSET / 1e3:.2f} kHz, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_spectrum(path, bits):
    window = np.hanning(bits.size + 1)[:bits.size]
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    spectrum /= np.max(spectrum)
    frequency = np.arange(spectrum.size) * bench.FS / bits.size
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(frequency / 1e6, 10 * np.log10(spectrum + 1e-30), linewidth=0.6)
    axes.axvspan((bench.NOTCH - 250e3) / 1e6, (bench.NOTCH + 250e3) / 1e6, color="grey", alpha=0.2)
    axes.set_xlim(0, bench.FS / 2e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB from the tone")
    axes.set_title("Model bitstream, 16,384 cycles, -6 dBFS, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_trace(path, trace):
    figure, axes = plt.subplots(figsize=(6, 3.0))
    cycles = np.append(trace[:, 0], trace[-1, 0] + 100)
    codes = np.append(trace[:, 1], trace[-1, 1])
    axes.step(cycles, codes, where="post")
    axes.set_xlabel("clock cycles from reset")
    axes.set_ylabel("trim code")
    axes.set_title("Calibration on the model, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def read_columns(path, count):
    """Numeric table of a wrdata file, with or without its line of vector names."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        float(lines[0][0])
    except (IndexError, ValueError):
        lines = lines[1:]
    data = np.array(lines, dtype=float)
    if data.ndim != 2 or data.shape[1] != count or data.shape[0] < 10:
        raise DatasheetError(f"{path.relative_to(ROOT)} does not hold {count} columns")
    return data


def plot_loop_gain(path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in CORNERS:
        data = read_columns(require(CORE_RUN / "spec" / "opamp" / corner / "loop_gain_16.txt"), 4)
        frequency = data[:, 0]
        magnitude.semilogx(frequency, 20 * np.log10(data[:, 1]), label=corner)
        phase.semilogx(frequency, data[:, 3], label=corner)
    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Op-amp loop gain into the network, extracted core, code 16")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Tables

def long_spectrum():
    """SNDR, trim code and commit of the last `make spectrum`, from the record that it commits."""
    text = require(DOC / "spectrum_long.txt").read_text()
    commit = re.search(r"^# Generated by make spectrum .* on commit (\w+)$", text, re.MULTILINE)
    values = figures(DOC / "spectrum_long.txt")
    if not commit or set(values) != {"trim_code", "sndr_db"}:
        raise DatasheetError("doc/spectrum_long.txt is not the record of make spectrum")
    return {"commit": commit.group(1), **values}


def results_table():
    text = require(RUN / "spec" / "table.md").read_text().strip()
    core = require(CORE_RUN / "spec" / "table.md").read_text().strip().splitlines()
    return text + "\n" + "\n".join(core[2:])


TRANSISTORS = "transistors: extracted core, other blocks from their SPICE netlists"
SOURCES = {
    "calibration.notch_error_pct": "extracted core's AC at the code that the engine found on the model",
    "calibration.untrimmed_error_pct": "extracted core's AC",
    "calibration.best_code_margin": "extracted core's AC",
    "calibration.zeta_worst": "extracted core's AC",
    "calibration.step_error": "engine on the model, against the extracted core's AC",
    "calibration.cycles": "engine on the model",
    "modulator.model_delta_db": "model against the transistors",
    "oscillator.model_freq_error_pct": "model",
    "opamp.tail_margin_mv": "schematic op-amp",
    "opamp": "extracted core",
    "startup": "extracted core",
    "comparator": "comparator from its SPICE netlist",
    "summing": "comparator and Fc DAC from their SPICE netlists",
    "modulator": TRANSISTORS,
    "oscillator": TRANSISTORS,
    "model": "model, parameters from block simulations with the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed engine in OpenSTA",
    "fit": "ideal impulse responses",
}


def row_figures(config):
    """Figure of every [[spec]] row of a configuration and the files that it includes."""
    figures_ = {}
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(require(pending.pop()).read_text())
        include = data.get("include", [])
        pending += [ROOT / path for path in ([include] if isinstance(include, str) else include)]
        figures_.update({row["name"]: row["figure"] for row in data.get("spec", [])})
    return figures_


def source_of(figure, netlist):
    source = SOURCES.get(figure) or SOURCES.get(figure.split(".")[0])
    if source is None:
        raise DatasheetError(f"no source is known for the figure {figure}")
    if netlist == "layout" and "extracted" not in source:
        raise DatasheetError(f"sign-off judged {figure} on the layout, but the datasheet calls it {source}")
    return source


def value_table():
    rows = []
    for run, config in ((RUN, "signoff/bunif.toml"), (CORE_RUN, "signoff/bunif_core.toml")):
        figures_ = row_figures(config)
        with require(run / "spec" / "values.csv").open() as handle:
            for row in csv.DictReader(handle):
                if row["row"] not in figures_:
                    raise DatasheetError(f"{config} has no row {row['row']}")
                source = source_of(figures_[row["row"]], row["netlist"])
                rows.append(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {source} |")
    return "| Row | Where | Value | Unit | Source |\n|---|---|---|---|---|\n" + "\n".join(rows)


def main():
    DOC.mkdir(exist_ok=True)
    SCRATCH.mkdir(parents=True, exist_ok=True)
    run = run_name()

    print("datasheet: plots from the sign-off records", flush=True)
    plot_notch(DOC / "notch_codes.png")
    plot_offsets(DOC / "sndr_offsets.png")
    plot_loop_gain(DOC / "loop_gain.png")

    print("datasheet: model runs at the typical corner's parameters", flush=True)
    parameters_path = require(RUN / "spec" / "model" / "tt" / "model.params")
    code = int(figures(bench_log("model", "tt"))["calibrated_code"])
    sweep, ideal, bits, trace = model_runs(parameters_path, code)
    plot_levels(DOC / "sndr_levels.png", sweep, ideal)
    plot_spectrum(DOC / "spectrum_model.png", bits)
    plot_trace(DOC / "calibration_trace.png", trace)
    for name in ("spectrum_long.png", "bunif_res_layout.png"):
        require(DOC / name)
    long_record = long_spectrum()

    model_figures = {corner: figures(bench_log("model", corner)) for corner in CORNERS}
    calibration_figures = {corner: figures(bench_log("calibration", corner)) for corner in CORNERS}
    text = TEMPLATE.format(
        run=run,
        results=results_table(),
        values=value_table(),
        calibration="\n".join(
            f"| {corner} | {calibration_figures[corner]['calibrated_code']} | {calibration_figures[corner]['best_code']} | "
            f"{calibration_figures[corner]['notch_signed_pct']} | {calibration_figures[corner]['untrimmed_signed_pct']} | "
            f"{calibration_figures[corner]['cycles']} |" for corner in CORNERS),
        model="\n".join(
            f"| {corner} | {model_figures[corner]['sndr_db']} | {model_figures[corner]['sndr_median_db']} | "
            f"{model_figures[corner]['jitter_loss_db']} | {model_figures[corner]['notch_agreement_pct']} |" for corner in CORNERS),
        levels="\n".join(f"| {level} | {value:.1f} | {reference:.1f} |" for level, value, reference in zip(LEVELS_DBFS, sweep, ideal)),
        offset=f"{SPECTRUM_OFFSET / 1e3:.2f}",
        long_sndr=long_record["sndr_db"],
        long_code=long_record["trim_code"],
        long_commit=long_record["commit"],
    )
    (DOC / "datasheet.md").write_text(text)
    print("datasheet: wrote doc/datasheet.md", flush=True)


TEMPLATE = """<!-- Generated by scripts/datasheet.py (make datasheet) from the sign-off records of {run}. Do not edit. -->
# Bunif datasheet

Bunif is a single-bit continuous-time bandpass delta-sigma modulator in IHP SG13G2. It converts an 8 MHz IF with a 32 MHz clock, so the noise-shaping notch sits at fs/4 and the signal band is fs/4 +- 250 kHz. One active-RC resonator with a 5-bit capacitor trim drives a StrongARM comparator, and the bitstream returns through a 4-tap bandpass FIR DAC, F(z) = (1 - z^-2 + z^-4 - z^-6)/4, with a compensation FIR DAC around the comparator. At start-up the calibration engine turns the resonator into an oscillator, counts its cycles against the clock and sets the trim code. The engine runs once after each release of `rst_n`, and the code it finds holds the notch within 1.5% of fs/4 only near the temperature and supply at which it ran. At a held code the notch falls by 2.8% from -10 to 70 C, 0.036% a degree, at the codes that hold it near fs/4 on slow devices with worst-case passives at 1.08 V (the extracted core's AC tables of the `calibration` bench at ss_cold and ss_hot, run on commit d5e368b). The nearer of two codes can leave the notch up to half a step from fs/4, 1.1% at ss_cold, so pulse `rst_n` to calibrate again once the temperature has moved 10 C from that of the last calibration, and after a change of supply, whose effect alone no run here has measured.

Every figure here comes from {run}, unless its caption names another run. The source of each figure (model, schematic or extracted layout) is given beside it.

## Pins

| Pin | Direction | Nominal | Notes |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.2 V | 1.08 to 1.32 V, -10 to 70 C |
| `clk` | input | 32 MHz, 50% | rising edge samples, both edges move the DAC taps |
| `rst_n` | input | | clears the delay line and the calibration engine |
| `inp`, `inn` | input | common mode at `vcm` | 0 dBFS is 0.35 V a side |
| `vrefp`, `vrefn` | input | 0.75 V, 0.05 V | DAC references |
| `vcm` | input | 0.40 V | resonator common mode |
| `ibias` | input | 10 uA into the pin | |
| `dout` | output | | bitstream, valid on the rising edge after the decision |
| `done`, `error` | output | | calibration finished, or no usable oscillation (mid-scale kept) |

## Performance

The table is sign-off's own summary of every row of the specification and of the project. The worst value is taken over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 70 C) and ff_cold (1.32 V, -10 C), and over mismatch samples where a row has them. Sign-off writes "on the schematic" for the rows of the whole modulator because its comparator, DACs and delay line are simulated from their SPICE netlists, as they are not drawn; the resonator core in those runs is the extracted layout. The op-amp rows of the core's own run are judged on the extracted core alone.

{results}

## Calibration

You start calibration by releasing `rst_n`. The engine waits 128 cycles, raises `osc` and `cal_mode` at mid-scale, kicks the resonator once, and waits for 32 oscillation periods on `dout`. It then runs a 5-step binary search with 64 settling cycles and a 1,024-cycle window of `dout` edges for each step, keeps the nearer of the two codes around the crossing, and returns to modulator mode after 256 cycles, when `done` rises. The worst case, with one repeated kick, is 7,881 cycles. A missing oscillation, or a count outside 512 +- 35%, sets `error` and keeps mid-scale.

The engine runs in Icarus on the model at each corner's parameters, and the notch is then read from the extracted core's AC response at the code found.

| Corner | Code found | Best AC code | Notch error (%) | Untrimmed error (%) | Cycles to `done` |
|---|---|---|---|---|---|
{calibration}

![Notch against code](notch_codes.png)

*Notch against trim code at each corner, extracted core AC response, with the calibrated codes circled. The grey band is the +-1.5% limit.*

![Calibration trace](calibration_trace.png)

*Trim code during calibration, model with the engine at the typical corner's parameters.*

## Model

The real-number model (`model/bunif_model.sv`) takes the resonator's natural frequency and damping at every code from a pole fit of the extracted core's AC response, and its DAC taps, summing gains, tap delay and noise from block simulations at the same corner. Its own notch is measured from a free ring of the model. The noise is an estimate from `.noise` of the clock-stopped modulator, because ngspice has no periodic noise analysis.

| Corner | SNDR, worst of 8 offsets (dB) | Median (dB) | Loss with 1% rms jitter (dB) | Notch against extracted core (%) |
|---|---|---|---|---|
{model}

![SNDR against offset](sndr_offsets.png)

*Model SNDR at -6 dBFS against tone offset, 16,384 cycles each.*

![SNDR against level](sndr_levels.png)

*Model SNDR against input level at the typical corner, beside the ideal loop of the target NTF with a one-bit quantizer and no noise, on the same tone and 16,384-cycle record.*

| Level (dBFS) | Model SNDR (dB) | Ideal loop SNDR (dB) |
|---|---|---|
{levels}

Below about -20 dBFS the SNDR does not fall 1 dB for each dB of input, and it is not monotonic. One resonator gives a loop that is first-order in its equivalent low-pass form: the even and the odd samples each run a first-order modulator. Such a loop's quantisation error at small inputs is pattern noise whose tones move with the input, not a smooth floor, and the noiseless ideal loop of the specified NTF does the same: from -60 to -40 dBFS its bitstream is nearly one fixed pattern. The model carries the input-referred noise of the block simulations, which dithers its loop; the ideal loop has none. The specification's rows are taken at -6 dBFS; a system that needs small signals should keep the IF level near -6 dBFS or add dither.

![Model spectrum](spectrum_model.png)

*Model bitstream spectrum at -6 dBFS, tone at fs/4 + {offset} kHz, typical corner.*

![Transistor spectrum](spectrum_long.png)

*Transistor bitstream spectrum of the extracted core in the whole modulator at the typical corner, -6 dBFS tone at fs/4 + 160 kHz, trim code {long_code}, 1,124 cycles with the last 1,024 kept: SNDR {long_sndr} dB over fs/4 +- 250 kHz. From `make spectrum` on commit {long_commit}, outside CI, because the sign-off runs keep 400 cycles, whose SNDR is a noisy estimate on this NTF.*

## Op-amp and layout

![Loop gain](loop_gain.png)

*Op-amp loop gain into the resonator network at code 16, extracted core, from the `bunif_core` sign-off run of the same `make check`.*

![Layout](bunif_res_layout.png)

*The drawn resonator core (op-amp, CMFB, R and C, trim banks), drawn by `scripts/plot_layout.py` from the GDS that `make layout` builds.*

## Every figure

{values}
"""


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, model.ModelError, measure.MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
