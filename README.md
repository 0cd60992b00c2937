# Bunif

Bunif is a single-bit continuous-time bandpass delta-sigma modulator in IHP SG13G2, the IF digitiser of a narrowband receiver. It converts an 8 MHz IF with a 32 MHz clock, so the noise-transfer notch sits at fs/4 and the signal band is fs/4 +- 250 kHz. The loop is second order. One active-RC resonator drives a StrongARM comparator, and the bitstream returns through a 4-tap bandpass FIR DAC, F(z) = (1 - z^-2 + z^-4 - z^-6)/4. F has unity gain at fs/4 and nulls at DC, fs/8, 3fs/8 and fs/2, so the resonator sees mostly filtered error and one small op-amp serves it. A compensation FIR DAC around the comparator restores the maximally flat NTF(z) = (1 + z^-2)/(1 + z^-2/3), whose out-of-band gain is 1.5. A 5-bit capacitor trim sets the notch, and an oscillation mode lets a calibration engine count the resonator's frequency against the clock.

```
            Rin                 +------------------+      Rk0     +-------------+
 inp/inn ---/\/\---+----------->| resonator        |----/\/\--+-->| StrongARM   |--> SR latch --+--> dout flop --> dout
                   |  virtual   | op-amp, Rn||Cn,  |            |   | comparator  |               |
                   |  ground    | Rp-Cp cross,     |   summing  |   +-------------+               v
                   |            | trim, osc cell   |   node     |                         mux (cal_mode: cal_bit)
                   |            +------------------+            |                                 |
                   |                 ^ trim[4:0], osc           |                                 v
             F DAC (4 equal taps,    |                    Fc DAC (fitted taps)        rising-edge chain R1..R7 (F taps R1 R3 R5 R7)
             rppd units, vrefp/vrefn)|                          ^                     falling-edge copies of R1 R3 R5 R7 (Fc taps)
                   ^                 |                          |                                 |
                   +-----------------+------------- tap bits ---+---------------------------------+
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads); nothing is drawn yet, and the model is not built. The run that made each figure is named under the table. The specification's limits are in `signoff/bunif.limits.toml`, and every row that is not met or not built stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| `sndr_transistors` (dB) | >= 36 at tt | 39.2 | | | | A |
| `tone` (dB) | -1 to +1 | +0.41 | +0.21 | +0.54 | +0.51 | B |
| `tone_mismatch` (dB), 4 samples at tt | -1 to +1 | +0.84, +0.44, +0.51, +0.33 | | | | B |
| `dac_current` (ratio) | <= 0.5 at tt | 0.406 | 0.412 | 0.410 | 0.421 | B |
| `power` (mW) | <= 4 at tt | 1.31 | 1.08 | 1.10 | 1.56 | B |
| `opamp_gbw` (MHz) | >= 80 | 146 | 141 | 117 | 178 | B |
| `opamp_pm` (deg) | >= 55 | 87 | 88 | 88 | 86 | B |
| `cmfb_pm` (deg) | >= 45 | 64 | 66 | 64 | 62 | B |
| `startup` (us) | <= 5 | 0.98 | 0.98 | 0.99 | 0.98 | B |
| `oscillator_start` (cycles) | <= 1024 | 0.4 | 8.3 | 5.6 | 0 | C |
| `fit_ideal` (% of NTF peak) | <= 1 | 1.3e-13 | | | | D |
| `notch_untrimmed` (%, stretch) | none | -1.64 | -17.3 | -19.4 | +21.8 | B |

Unlocked figures of the same runs:

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| best trim code, by AC table | 15 | 5 | 4 | 30 | B |
| notch error at that code (%) | -0.03 | +0.40 | -0.40 | -0.40 | B |
| notch at codes 0 and 31 (MHz) | 10.55, 6.35 | 8.90, 5.33 | 8.65, 5.21 | 13.07, 7.87 | B |
| worst resonator damping over 32 codes | -0.0021 | -0.0024 | +0.0017 | -0.0027 | B |
| op-amp loaded DC gain (dB) | 53.2 | 54.2 | 52.5 | 53.7 | B |
| op-amp headroom, smallest margin (mV) | 130 | -2.8 | -5.1 | 175 | B |
| oscillation against the AC notch (%) | -0.08 | +0.22 | -0.00 | -0.10 | C |
| oscillation amplitude per side (mV) | 174 | 184 | 140 | 189 | C |
| 400-cycle SNDR of the tone record (dB) | 39.2 | 38.6 | 38.8 | 43.8 | B |
| Fc fit on the schematic (% of NTF peak) | 3.26 | | | | E |

Runs:
- A: `signoff sim signoff/bunif.toml spectrum --corner tt`, 500 cycles with the last 400 kept.
- B: `signoff run` in CI form from a fresh clone, before the DAC-window fix. Its calibration, modulator, opamp and startup benches gave these figures. Its spectrum, oscillator, comparator, delay and DAC benches had not finished when this table was written. At ss_cold, ss_hot, ff_cold and the second mismatch sample the modulator bench stopped on a window check after its transient, and the figures were computed from those runs' saved waveforms with the fixed code.
- C: `signoff sim` of the committed oscillator bench at each corner. The start figure is counted from the kick, after 18 cycles of normal operation with the input tone, as in the calibration sequence. The resonator then already carries the loop's signal, so the figure is short.
- D: `signoff sim signoff/bunif.toml fit --corner tt`.
- E: `make fit`, which wrote the Fc unit counts.

![Spectrum](doc/spectrum.png)

The spectrum plot is run A's bitstream, with the -6 dBFS tone at fs/4 + 160 kHz and the noise notch at fs/4. It comes from `scripts/plot_spectrum.py`.

## Using the design

You need the tools of a chip design machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice), Python 3.11, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do all of the set-up and the work. The Makefile builds a virtual environment in `build/venv` with the Python packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make sim` | runs the typical-corner transistor modulator (500 cycles, the last 400 kept) and writes its spectrum to `doc/spectrum.png` |
| `make check` | runs the Python tests and then `signoff run signoff/bunif.toml`, the whole sign-off |

`make fit` simulates the loop's impulse response on the schematic at typical, fits the compensation taps by closed-loop fitting, and rewrites the unit counts in `spice/bunif_fcdac.spice`. `make test` runs the Python tests alone. CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: op-amp, trim bank, resonator, comparator, F DAC, Fc DAC, delay line and the top level `bunif_mod` |
| `benches/` | ngspice decks and the command benches in Python |
| `bunif/` | measurements, the tap fitter and the bench helpers |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests of the measurements and the fitter, test cases and the planted faults |
| `doc/` | design review table, design notes and plots |

The modulator's ports, conditions and budgets are those of the architecture. Benches drive every input from 50 ohm, the clock through two `sg13g2_buf_1` with 100 ps edges, and load `dout` with a `sg13g2_dfrbp_1`.

## Run times

Measured on this 8-core machine, with one ngspice thread a run:

| Run | Time |
|---|---|
| modulator bench, 500 cycles at one corner | about 60 min, with eight such runs side by side |
| spectrum bench, 500 cycles | about 55 min |
| oscillator bench, 160 cycles | about 17 min |
| calibration bench, AC table at 32 codes | about 3 min |
| opamp, startup and fit benches | under 1 min each |
| delay bench | about 5.5 min |

Clocked transistor runs cost about 6 s a cycle. Half of that goes into the 450 transistors of the standard-cell delay line, and `trtol=1` (see the design notes) adds 70%. CI is therefore over its 30-minute aim. The whole `signoff run` is estimated at 85 to 95 minutes with `-j 9`, which `make check` sets. That is about 6 minutes of AC tables, then the eight modulator runs beside the spectrum, then the remaining benches and the fault. A CI run of an earlier commit, at `-j 8` with a 612-cycle spectrum, had finished its calibration and modulator benches after 70 minutes. The time will be cut by finding the cause of the solver failure, so that `trtol` can return to its default. The record lengths will not be cut.
