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

RESULTS_TABLE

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

RUN_TIMES
