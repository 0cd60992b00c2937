# Bunif

Bunif is a single-bit continuous-time bandpass delta-sigma modulator in IHP SG13G2, the IF digitiser of a narrowband receiver. It converts an 8 MHz IF with a 32 MHz clock, so the noise-transfer notch sits at fs/4 and the signal band is fs/4 +- 250 kHz. The loop is second order. One active-RC resonator drives a StrongARM comparator, and the bitstream returns through a 4-tap bandpass FIR DAC, F(z) = (1 - z^-2 + z^-4 - z^-6)/4. F has unity gain at fs/4 and nulls at DC, fs/8, 3fs/8 and fs/2, so the resonator sees mostly filtered error and one small op-amp serves it. A compensation FIR DAC around the comparator restores the maximally flat NTF(z) = (1 + z^-2)/(1 + z^-2/3), whose out-of-band gain is 1.5. A 5-bit capacitor trim sets the notch, and an oscillation mode lets a calibration engine count the resonator's frequency against the clock. Bunif4, a fourth-order variant built from two of the same drawn cores, has its own section below.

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

The modulator's transistor rows are simulated with the resonator core drawn and extracted (capacitance only, with parallel devices merged), and the comparator, DACs and delay line as schematics with estimated wire loads. The calibration engine runs in Icarus on the real-number model, whose parameters come from block simulations of the same corner or sample, and the code it finds is judged on the extracted core's AC response. The specification's limits are in `signoff/bunif.limits.toml` and `signoff/bunif_core.limits.toml`, the project's own rows are at the end of `signoff/bunif.toml`, and every row that is not met, stretch rows included, stands in `signoff/pending`. `make datasheet` writes `doc/datasheet.md` and its plots from the records of a whole `make check`; the committed datasheet is that of run D2.

The source says where a figure comes from: extracted (the drawn core's extraction in its bench), schematic, model (the real-number model in Icarus), or RTL.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|---|
| `notch` (%), at the calibrated code | <= 1.5 | 0.327 | 0.004 | 0.693 | 0.556 | extracted core AC, code from the model | D2 |
| `notch_untrimmed` (%, stretch), code 16 | none | -4.71 | -19.6 | -21.6 | +17.6 | extracted core AC | D2 |
| `notch_mismatch` (%), 8 samples at tt | <= 1.5 | 0.252 to 0.555 | | | | extracted core AC, code from the model | D2 |
| `notch_mismatch_ss_hot` (%), 4 samples at ss_hot | <= 1.5 | | | 0.596 to 0.934 | | extracted core AC, code from the model | D2 |
| `calibrated_notch_pct` (%), code from the model with the transistors' oscillation offset | <= 1.5 | 0.327 | 0.004 | 0.693 | 0.556 | extracted core AC, code from the shifted model | D2 |
| `calibration_steps` (steps) | <= 1 | 0 | 0 | 0 | 0 | model with the engine | D2 |
| `calibration_mismatch` (steps), 8 samples at tt | <= 1 | 0 | | | | model with the engine | D2 |
| `calibration_mismatch_ss_hot` (steps), 4 samples | <= 1 | | | 0 | | model with the engine | D2 |
| `calibration_cycles` | <= 8192 | 5,972 | 5,997 | 6,001 | 5,947 | model with the engine | D2 |
| `model_sndr` (dB), worst of 8 offsets, 65,536 cycles each | >= 36 | 38.29 | 37.64 | 36.74 | 37.92 | model | M1 |
| `model_sndr_40` (dB, stretch) | >= 40 | the same figures, missed at every corner | | | | model | M1 |
| `jitter` (dB, stretch), loss with 1% rms jitter | <= 3 | 1.74 | 0.55 | 0.57 | 1.67 | model | M1 |
| `model_notch` (%), model ring against the extracted pole fit | <= 1 | 0.0023 | 0.0027 | 0.0021 | 0.0027 | model against extracted | D2 |
| `model_notch_goal` (%) and `model_damping_goal` | <= 0.05 and <= 0.002 | 0.0023, 0.00004 | 0.0027, 0.00003 | 0.0021, 0.00004 | 0.0027, 0.00003 | model against extracted | D2 |
| `model_oscillation_frequency` (%) | -0.1 to +0.1 | +0.0033 | +0.0001 | +0.0061 | -0.0021 | model | D2 |
| `logic_bench` (failures), 13 cases | 0 | 0 | | | | RTL with the model | D2 |
| `logic_reset` (unknown outputs) | 0 | 0 | | | | RTL | D2 |
| `flow_violations` | 0 | 0 | | | | routed engine | D2 |
| `flow_setup` (ns), worst of slow and fast, 5% derate | >= 0 | 13.834 | | | | routed engine | D2 |
| `flow_hold` (ns), worst of slow and fast, 5% derate | >= 0 | 0.106 | | | | routed engine | D2 |
| `opamp_gbw` (MHz), worst of codes 0, 16, 31 | >= 80 | 119.0 | 120.3 | 97.1 | 143.9 | extracted | D2 |
| `opamp_pm` (deg), worst of codes 0, 16, 31 | >= 55 | 77.5 | 77.9 | 78.8 | 75.9 | extracted | D2 |
| `cmfb_pm` (deg) | >= 45 | 54.4 | 57.7 | 55.5 | 52.9 | extracted | D2 |
| `opamp_headroom` (mV), smallest VDS - VDSAT | >= 50 | 161 | 61.6 | 76.0 | 153 | schematic op-amp | D2 |
| `startup` (us) | <= 5 | 0.976 | 0.970 | 0.974 | 0.976 | extracted | D2 |
| `comparator_offset` (mV), sigma of 8 samples at tt | <= 5 | 3.40 | | | | schematic | D2 |
| `summing_settle` (ns) | <= 15.625 | 11.79 | 13.05 | 13.25 | 10.44 | schematic | D2 |
| `tone` (dB) | -1 to +1 | +0.414 | +0.007 | +0.491 | +0.111 | extracted core | D2 |
| `tone_mismatch` (dB), 4 samples at tt | -1 to +1 | +0.139 to +0.264 | | | | extracted core | D2 |
| `model_agreement` (dB), model tone minus transistor tone | -0.5 to +0.5 | -0.359 | -0.135 | -0.390 | -0.236 | model against extracted core | D2 |
| `sndr_transistors` (dB), 400 kept cycles | >= 36 at tt | 37.71 | 39.10 (no limit) | 38.63 (no limit) | 38.60 (no limit) | extracted core | D2 |
| `dac_current` (ratio) | <= 0.5 at tt | 0.402 | 0.395 | 0.405 | 0.401 | extracted core | D2 |
| `power` (mW) | <= 4 at tt | 1.312 | 1.084 | 1.101 | 1.556 | extracted core | D2 |
| `trim_centring` (steps from either end) | >= 2 | 13 | 4 | 3 | 3 | extracted | D2 |
| `damping` (worst over 32 codes) | -0.005 to +0.005 | -0.0028 | -0.0036 | -0.0036 | -0.0027 | extracted | D2 |
| `damping_mismatch`, 8 samples at tt | -0.005 to +0.005 | -0.0013 to -0.0035 | | | | extracted | D2 |
| `oscillation_frequency` (%), at the best code | -0.1 to +0.1 | -0.057 | +0.387 (missed, out of reach) | +0.053 | -0.020 (-0.014 in G4) | extracted | D2 |
| `oscillator_start` (cycles) | <= 1024 | 20.3 | 23.7 | 26.7 | 23.9 | extracted | D2 |

Unlocked figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| calibrated code (best code of the AC table) | 13 (13) | 4 (4) | 3 (3) | 28 (28) | D2 |
| notch at the calibrated code, signed (%) | -0.327 | +0.004 | -0.693 | +0.556 | D2 |
| code from the shifted model | 13 | 4 | 3 | 28 | D2 |
| model SNDR, median of 8 offsets (dB) | 39.85 | 39.71 | 38.13 | 39.92 | M1 |
| notch at codes 0 and 31 (MHz) | 10.34, 6.28 | 8.74, 5.28 | 8.49, 5.16 | 12.78, 7.76 | CI |
| resonator zero over w0, fitted at code 16 | 1.178 | 1.178 | 1.234 | 1.138 | C3 |
| op-amp loaded DC gain (dB) | 54.1 | 55.2 | 53.4 | 54.7 | CI |
| oscillation amplitude per side (mV) | 275 | 284 | 280 | 275 | D2 |

The oscillation misses its 0.1% at ss_cold after six recorded attempts (`doc/attempts/`, design notes), and the row carries them as out of reach, printed with its best figure and listed in `signoff/pending`. The code that the chip's engine would find is held instead by `calibrated_notch_pct`: the `oscillator` bench moves the model's oscillation by the offset that it measures on the transistors, runs the engine on that model and judges the extracted core's AC notch at the code found. At every corner that code is the best code of the AC table. The transistor SNDR at tt reads 37.71 dB over the fixed-phase 400-cycle record. The 400-point estimate is noisy (design review, finding 29), and `make spectrum` gives the long record.

The fast comparator moved the recovered tone up by 0.1 to 0.3 dB against run C3 (+0.414 dB at tt against +0.104 dB), while the model's tone is unchanged, so `model_agreement` reads -0.36 and -0.39 dB at tt and ss_hot against its 0.5 dB. Both rows are met.

Bunif's clocked modulator runs use trapezoidal integration with KLU and a T/8 step cap, repeat a stop with `xmu=0.45`, and fall back to gear with a T/32 cap after a second stop (Run times). Runs G3 and G4 met every row of the table above on them, with run B1's figures at every corner and sample (Run times): at tt the tone read +0.257 dB, the SNDR 37.86 dB, the F DAC ratio 0.4078, the power 1.3134 mW and the model agreement -0.201 dB. The model's SNDR rows are those of run M1, which G3 and G4 repeated. Typical sample 4 stops on plain trapezoidal integration at cycle 121.5 and runs through on the damped repeat, where it reads a tone of -0.276 dB (run V2; design notes, "CI past its two hours").

Runs:
- D2: `.ci/run` from a fresh clone of commit 8f59156 beside the shared folder, with an empty HOME, on this 8-core machine, in 58 minutes 43 s. `bunif_core` ended SIGNOFF PASS and `bunif` SIGNOFF OPEN with only `oscillation_frequency` open (37 of 38 rows, three faults of three). Later commits change only the README, `doc/` and `signoff/pending`, apart from the removal of an operating-point check mode that no bench used any more, with its test case.
- C3: `.ci/run` from a fresh clone of commit abea391, on an earlier host, with signoff's extraction of the core and the comparator with a weak tail.
- CI: `.ci/run` from a fresh clone of commit 5b34e16, whose core is the present one.
- M: `signoff sim signoff/bunif.toml modulator --corner X --samples 0` on commit 89b644b, with the old comparator and a breakpoint window.
- M1: `signoff sim signoff/bunif.toml model --corner X` at each corner on the tree of commit 312beed, four runs side by side, 5.3 to 5.7 minutes each. On 16,384-cycle records run D2 had read 37.46, 37.33, 36.59 and 36.84 dB, and the `.ci/run` of commit 0804c0c 35.67 dB at ss_hot (design notes, "Model SNDR set by the noise sequence").
- N1: `signoff sim signoff/bunif.toml calibration --corner X --samples 0` at each corner, one after another, on commit d5e368b. Its calibrated codes and notch errors repeat D2's, and its AC tables at ss_cold and ss_hot give the notch's drift with temperature at a held code (Calibration engine and model).
- S: `make spectrum` on commit db76921, with signoff's extraction and the old comparator.
- X: `make crossed` on commit db76921 (see below), with the same.

![Spectrum](doc/spectrum.png)

The spectrum plot is run M's typical-corner bitstream (400 kept cycles), with the -6 dBFS tone at fs/4 + 160 kHz and the noise notch at fs/4, on the design before the merged extraction and the fast comparator. `scripts/plot_spectrum.py` draws it, and `make sim` runs it again on the present design.

`make spectrum` (run S) ran the typical-corner modulator of that design over 1,124 cycles and kept the last 1,024, with the same tone and trim code 13. It gave an SNDR of 46.56 dB over fs/4 +- 250 kHz, against 36.93 dB on the 400-cycle record of the same modulator in run C3. The long record of the present design has not been run, and it stands in `signoff/pending`. The datasheet's transistor SNDR comes from this long record, which `make spectrum` also writes to `doc/spectrum_long.txt`.

![Long spectrum](doc/spectrum_long.png)

### Drawn core

![Layout](doc/bunif_res_layout.png)

`layout/bunif_res.tcl` draws the core with the kit's Magic device generators: the op-amp with its CMFB and start-up devices, Rn and Rp, the six trim banks, the Q-tuning caps and the oscillation cell. The input pair is placed ABBA ABBA with dummies, every matched pair of the op-amp sits in ABBA order, Rn and Rp units are interleaved with dummies, and each side's Cp, Cn and Cp banks form one array with its Q-tuning cap. Every unit of a trim bit is placed symmetrically about the bank's centre. The cell measures 312 um by 444 um. The op-amp inputs (`ap`, `an`) have pins of their own, joined to the virtual grounds (`xp`, `xn`) in `bunif_mod`, so the `opamp` bench breaks the loop inside the drawn cell.

`layout/bunif_res_extract.tcl` extracts the flattened cell with Magic, capacitance only, and merges parallel devices, so that the core simulates as 79 MOS with `m` instead of signoff's 391 single fingers, units and dummies, with the same 2,791 fF of wiring. The inner nets that the benches probe carry labels with their schematic names. Every MOS gets `pre_layout=0`, because the kit's model otherwise adds its own overlap estimate on top of the extracted wiring, and the nets that only capacitors touch (one at each rppd segment) are tied to vss through 1e15 ohm. The kit scales each MOS's mismatch with 1/sqrt(m w l), so a merged device draws the spread of one device of its total size. The configurations name this netlist with `extracted`, and signoff's LVS still compares the layout itself.

### Crossed corners

`make crossed` runs `crossed/bunif_crossed.toml`: ss transistors with bcs passives and ff with wcs passives at -10 and 70 C, ff at 1.08 V and 70 C, ss at 1.32 V and -10 C, and sf and fs at both ends for the comparator, delay line and trim. Its rows are the op-amp, start-up, comparator, delay-line and summing-node budgets, and the trim's reach, centring and damping.

Run X is `make crossed` on commit db76921, whose circuits, benches and engine are those of this commit. It ended SIGNOFF PASS, with every row met at every crossing (3,405 s of spec check on three workers):

| Row (limit) | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ff_low_hot | ss_high_cold | sf, fs (four) |
|---|---|---|---|---|---|---|---|
| best code's notch error, % (+-1.5) | -0.254 | +0.560 | +0.964 | +0.328 | -0.200 | +0.921 | -0.778 to -0.434 |
| best code's distance from an end, steps (>= 1) | 3 | 6 | 4 | 3 | 12 | 13 | 12 to 14 |
| worst damping over the 32 codes (+-0.005) | -0.00176 | -0.00235 | -0.00361 | -0.00303 | -0.00218 | -0.00302 | -0.00307 to -0.00253 |
| op-amp GBW, MHz (>= 80) | 124.6 | 99.4 | 138.5 | 110.6 | 105.9 | 133.5 | not run |
| op-amp phase margin, deg (>= 55) | 76.4 | 78.6 | 78.2 | 78.4 | 78.0 | 77.0 | not run |
| CMFB phase margin, deg (>= 45) | 51.1 | 48.6 | 59.1 | 56.9 | 53.3 | 55.5 | not run |
| start-up, us (<= 5) | 0.971 | 0.977 | 0.975 | 0.985 | 0.980 | 0.974 | not run |
| comparator resolves 1 mV, ns (<= 10) | 3.40 | 3.53 | 1.64 | 1.90 | 2.62 | 2.01 | 1.78 to 3.12 |
| delay-line tap errors (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| summing node within 1%, ns (<= 15.6) | 9.76 | 10.03 | 12.22 | 12.46 | 11.18 | 10.92 | not run |
| summing node time constant, ns (<= 3.4) | 2.19 | 2.25 | 2.63 | 2.68 | 2.43 | 2.38 | not run |

The same runs calibrated with the engine on the model at each crossing's parameters (figures printed, no row of this configuration). The engine found the best code at nine crossings, in 5,948 to 5,999 cycles. At ss_high_cold it took code 14 (-0.933%) where the best is code 13 (+0.921%): the notch falls almost midway between the two, one step of 1.85% there. That is a step error of 1, within the specification's `calibration_steps`, and the notch error at the code found stays within 1.5%. Nothing failed at the crossings.

## Calibration engine and model

`rtl/bunif_cal.sv` holds the calibration engine. After reset it waits 128 cycles, raises `osc` and `cal_mode` at mid-scale, waits 8 cycles for the delay line to hold only `cal_bit`, and flips `cal_bit` once. It counts only after 32 periods in a row on `dout` (rising edges 3 to 6 cycles apart), with a 1,024-cycle time-out and one repeated kick. A 5-step binary search follows, with 64 settling cycles and a 1,024-cycle window counting both edges of `dout` at each step. An oscillator at fs/4 gives 512, and a count outside 512 +- 35% sets `error`. The nearer of the two codes around the crossing is kept, with code 0's count extrapolated from codes 1 and 2, and `done` rises 256 cycles after the return to modulator mode. The worst case is 7,881 cycles.

The engine runs once after each reset, and the code it finds holds the notch within 1.5% only near the temperature and supply at which it ran. The AC tables at ss_cold and ss_hot, slow devices with worst-case passives at 1.08 V and -10 and 70 C, give the drift at a held code: over those 80 C the notch falls by 2.34 to 2.94% across the 32 codes, 0.030 to 0.037% a degree, and by 2.8% (0.036% a degree) at codes 3 and 4, which hold it near fs/4 (run N1). Calibrated at ss_cold (code 4, +0.004%) and held, the notch reads -2.81% at 70 C; calibrated at ss_hot (code 3, -0.693%) and held, +2.21% at -10 C. The nearer of two codes can leave the notch up to half a step from fs/4, 1.1% at ss_cold, so `rst_n` must be pulsed to calibrate again once the temperature has moved 10 C from that of the last calibration, and after a change of supply, whose effect alone no run here has measured.

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n` | input | 32 MHz clock, asynchronous active-low reset |
| `dout` | input | the modulator's bitstream |
| `trim[4:0]` | output | trim code, 16 from reset |
| `osc`, `cal_mode`, `cal_bit` | output | oscillation mode, delay line from `cal_bit`, and the kick |
| `done`, `error` | output | modulator mode reached, and no usable oscillation |

`model/bunif_model.sv` is the real-number model. The resonator is x'' + 2 zeta w0 x' + w0^2 x = u with an output of A w0 (x' + k w0 x), integrated exactly over each interval (16 a clock cycle, and at every clock edge). It takes w0 and zeta at each code from a pole fit of the extracted core's AC response, and A and k from the same response at the reset code. The zero sits at k = 1.14 to 1.24 times w0 on the drawn core rather than at w0, because of the Q-tuning skew and the op-amp. The DAC taps come from operating points of copies of the F and Fc DACs in a deck of their own (so that in a mismatch sample the taps carry that copy's own mismatch draw, not the modulator's), the input gain from operating points of Rin in the modulator, the delay from a clock edge to the F DAC current from a transient of the delay line, the comparator offset from a ramp, and the input-referred noise from `.noise` (an estimate, because ngspice has no periodic noise analysis). The AC responses, the input gain and the noise are simulated on the modulator with its clock stopped and its delay line taken out, the DAC tap inputs held at the levels of the reset delay line and the SR latch set, so that every operating point converges by plain Newton from a seed solved once. In oscillation mode the damping gains the oscillation cell's small-signal share, read from the AC response with `osc` high, which falls with the square of the envelope above 0.4 V differential, the op-amp's swing budget. An oscillation-mode shift of the natural frequency (`osc_shift`) is zero from the block simulations, and the `oscillator` bench sets it to the offset that it measures on the transistors. The comparator's own noise is left out. The `model` bench measures the model's notch and damping from a free ring at every code, calibrates with the engine, and runs eight tone offsets at -6 dBFS for 65,536 cycles each, with and without 1% rms clock jitter. On 16,384 cycles the worst offset spread by more than 1 dB over noise seeds with the parameters unchanged (design notes, "Model SNDR set by the noise sequence"), about the margin at ss_hot, so the record is four times as long as the architecture's.

## Bunif4, the fourth-order loop

Bunif4 is the fourth-order variant of Bunif, with the same clock, IF, band, supply, ports and calibration engine. Two drawn resonator cores in the CRFF-B arrangement replace the single resonator, and a 7-tap bandpass FIR DAC with unequal taps, F(z) = (2 - 5z^-2 + 7z^-4 - 8z^-6 + 7z^-8 - 5z^-10 + 2z^-12)/36, feeds each of them. The compensation DAC takes both resonators' outputs (k0 and k1) and seven fitted taps, and restores the maximally flat NTF(z) = (1 + z^-2)^2 / (1 + 1.2251 z^-2 + 0.4415 z^-4), whose out-of-band gain is 1.5. A one-bit second-order loop cannot do better than Bunif's 37.5 dB at its worst tone offset, and this NTF gives about 51 dB on an ideal one-bit loop (`bunif.fit4.ideal_loop_bits`, worst of the model's eight offsets at -6 dBFS). Its transistor loop runs at the typical corner in CI and at the other three in `make tone4_corners`, the model with its overload rows at every corner in CI, and both cores' notch at the calibrated code with mismatch, 8 samples at tt and 4 at ss_hot. The transistor tone at the other corners and with mismatch, the transistor overload run and the long record are make targets (the tone with mismatch recorded in `doc/tone4_mismatch.txt`), and the drawn 7-tap DACs and comparator are not built yet.

```
                Rin                                R12
inp/inn --/\/\--+--> resonator 1 (bunif_res) --x1--/\/\--+--> resonator 2 (bunif_res) --x2--+
                |    ^ trim[4:0], Cn shorted          |    ^ trim[4:0], osc               |
                |      in calibration mode            |                                   |
           F1 DAC (7 taps, falling-edge,          F2 DAC (7 taps, rising-edge,     Rk0 from x1, Rk1 from x2
           pulses n+2.5+2k)                       pulses n+1+2k)                          |
                ^                                     ^                                   v
                +------------- delay line (29 flip-flops) ----- Fc DAC (7 fitted taps) --> summing node
                                                                                          |
   calibration engine (Bunif's) <-- dout <-- dout flop <-- SR latch <-- StrongARM <-------+
```

Two resonators in cascade turn the pulse response by 90 degrees, so F1 into resonator 1 runs half a cycle later than Bunif's F DAC, from falling-edge copies of the even rising stages (pulses from n+2.5+2k to n+3.5+2k). F2 into resonator 2 keeps Bunif's rising-edge timing (n+1+2k to n+2+2k), and the Fc taps change at n+1.5+2k, so they are steady at the sampling instants. With F1 on Bunif's timing the fit is singular, which a test of the fitter shows.

In calibration mode both cores take the engine's trim code. Resonator 2's oscillation cell is on and the engine's kick reaches it through F2, because resonator 2's path to the comparator (k1) is the stronger. Rin and R12 are parked on `vcm`, and switches across resonator 1's Cn hold it at rest, because its damping may be slightly negative at some corner and code.

| Block | File |
|---|---|
| resonator core, twice | `spice/bunif_res.spice` (the drawn core, unchanged) |
| 7-tap F DAC, F1 and F2 | `spice/bunif_fdac7.spice` |
| Fc DAC with the k0 and k1 strings | `spice/bunif_fcdac7.spice` |
| delay line | `spice/bunif_delay7.spice` |
| comparator | `spice/bunif_comp.spice` (Bunif's) |
| top level, with its input network (`bunif4_input`) and bias split (`bunif4_bias`) | `spice/bunif4_mod.spice` |
| model | `model/bunif4_model.sv` |

The F DAC taps swing 56 mV about `vcm`, so that the 2-unit taps are 360 kohm strings rather than 2.25 Mohm ones, whose own RC would smear the pulses and load the virtual grounds. Each tap side is an inverter between `vrefp` and `vrefn`, as in the Fc DAC, followed by a resistive divider and the string. The divider's Thevenin resistance is a designed part of the tap's 720 kohm over units, so the string is that much shorter, and the level is set by a resistor ratio that holds over the corners. The inverters see the full `vdd` of gate drive, which the NMOS switches of the first cut lacked on F2's 0.54 V level at 1.08 V.

| Taps | Thevenin | Upper arm Ru, F1 / F2 | Lower arm, F1 / F2 | String | Inverter PMOS / NMOS |
|---|---|---|---|---|---|
| 0, 6 | 36 kohm | 62.1 / 51.5 kohm | 85.7 / 119.8 kohm to the other side's inverter | 4 x 81 kohm | 24 / 4 um |
| 1, 5 | 40 kohm | 250 / 100.2 kohm | 47.6 / 66.6 kohm to the tap's midpoint | 104 kohm | 12 / 2 um |
| 2, 4 | 20 kohm | 125 / 50.1 kohm | 23.8 / 33.3 kohm to the tap's midpoint | 82.9 kohm | 24 / 4 um |
| 3 | 18 kohm | 112.5 / 45.1 kohm | 21.4 / 30.0 kohm to the tap's midpoint | 72 kohm | 24 / 4 um |

The arms include the inverter's on-resistance at tt (189 ohm at 24 um, 378 ohm at 12 um), which is taken off the drawn resistors. The two sides of a tap always sit at opposite rails, so the midpoint rests at `vcm` and the level is 0.35 V times Rl/(Ru+Rl). Taps 0 and 6 return their lower arm to the other side's inverter, which gives the same level with (Rx-Ru)/(Rx+Ru) and cuts Ru from 225 to 62 kohm at F1, because the long arm ahead of the 324 kohm string kept these taps from settling in half a cycle. The `fdac7` bench reads every tap of F1 and F2 half a cycle after each of its edges against a reference tap driven from ideal sources at the design levels. Below scale 1, which only the fit's impulse runs use, taps 1 to 5 keep the upper arm of scale 1 and give the Thevenin share they lose to the string, because an upper arm that grew as one over the scale smeared F1's pulses at the fit's scale of 0.3.

F2 uses F1's strings at a larger drive swing (2.49 times F1's), because the larger conductance that the loop asks of F2 moved resonator 2's notch 1.2% below resonator 1's when it was built from strings. Rin is 138.5 kohm (1.11 times F1's parallel tap resistance at full swing), and R12 is 49 kohm, which puts resonator 2's swing near 0.23 V a side at -6 dBFS. Each core's op-amp takes its own copy of the 10 uA reference. Rin, R12, their park switches and resonator 1's reset switches form the subcircuit `bunif4_input`, and the bias mirror forms `bunif4_bias`, so that the op-amp bench of resonator 2 places the top level's own devices. R12 and F2 load resonator 2's virtual grounds more than Rin and F1 load resonator 1's, and the op-amp's lower loop gain damps resonator 2 beyond the architecture's 0.005 at some codes (design notes, "Resonator 2 overdamped in Bunif4's network").

`make fit4` fits the compensation taps on the extracted core at typical. It simulates the impulse responses of resonator 1 and of resonator 2 for a `cal_bit` step, once with F2 active and once with F2's taps held, so that each path is pulsed alone, fits k0, k1, k1·k2 and the seven Fc taps by the closed-loop fit of the reference paper's Section III-B, sets F2's drive from k1·k2 over k1, and writes the paths into `spice/bunif_fcdac7.spice` and the F2 scale into `spice/bunif4_mod.spice`. The impulse runs keep gear integration with a T/32 step cap, because their rows on resonator 1 are a few millivolts. The fit on the ideal resonators reproduces the target NTF's impulse response within 0.18% of its peak, and on the extracted core with the rail-switched F DAC within 3.34% (3.35% as built, `make fit4` on commit 6e4b086, which set F2's scale to 2.5231).

`model/bunif4_model.sv` holds both resonators in Bunif's exact form, each with its own natural frequency and damping at every code from a pole fit of its own core's AC response in the clock-stopped network (resonator 2 as the ratio of its output to resonator 1's), and each clipped at the knee of a DC sweep of the core. F1, F2, Rin and R12 come from operating points of the network, the Fc taps and the k0 and k1 paths from a copy of the Fc DAC, and the tap delays from a transient of the delay line. The engine is Bunif's, unchanged, and counts resonator 2's oscillation on `dout`.

### Bunif4 results

The rows are the project's own, in `signoff/bunif4.toml`, and every row that is not met stands in `signoff/pending`. Both cores are simulated from their merged extraction, and the DACs, comparator and delay line as schematics. Every figure below is from run G4, which repeated run G1's figures wherever G1 gave one, and run H4 read the same worst figures and ranges on every row that CI still runs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| `fit4_ideal` (% of the NTF peak) | <= 1 | 0.184 | | | | ideal resonators |
| `tone` (dB), -6 dBFS at fs/4 + 160 kHz, 400 cycles after 100 | +-1 | +0.257 | (+0.177) | (+0.078) | (+0.343) | extracted cores |
| SNDR over the 400 kept cycles (dB, no limit) | | 48.82 | (54.64) | (46.87) | (46.16) | extracted cores |
| `model_agreement` (dB), model tone against the transistors' | +-0.5 | +0.066 | (+0.231) | (+0.068) | (+0.154) | model against extracted |
| tone with mismatch (dB), 4 samples at tt, `make tone4_mismatch` (run T4, no CI row) | +-1 | +0.093 to +0.519 | | | | extracted cores |
| SNDR, F1 ratio, power and model agreement of the same 4 samples (no CI row) | | 44.36 to 55.70 dB, 0.3921 to 0.4070, 2.884 to 2.958 mW, +0.046 to +0.220 dB | | | | extracted cores |
| `dac_current`, F1 rms current over the unfiltered bitstream's | <= 0.5 | 0.3996 | (0.3993) | (0.4085) | (0.3982) | extracted cores |
| `power` (mW) | <= 4 | 2.910 | (2.265) | (2.314) | (3.644) | extracted cores |
| `fdac_level` (% of a tap's swing), worst F1 and F2 tap half a cycle after its edge | <= 1 | 0.295 | 0.459 | 0.455 | 0.222 | schematic DACs and delay line |
| `calibration_steps` (steps) | <= 1 | 0 | 0 | 0 | 0 | model with the engine |
| `calibration_cycles` | <= 8192 | 5,972 | 5,997 | 6,001 | 5,947 | model with the engine |
| calibrated code | | 13 | 4 | 2 | 29 | model with the engine |
| `notch_res1` (%), signed | <= 1.5 | -0.370 | -0.413 | +0.730 | -0.586 | extracted core AC at the calibrated code |
| `notch_res2` (%), signed | <= 1.5 | -0.530 | -0.599 | +0.509 | -0.682 | extracted core AC at the calibrated code |
| `notch_res1_mismatch` and `_ss_hot` (%), signed, 8 and 4 samples | <= 1.5 | -0.547 to +1.278 | | +0.645 to +0.891 | | extracted core AC, code from the model |
| `notch_res2_mismatch` and `_ss_hot` (%), signed, 8 and 4 samples | <= 1.5 | -0.661 to +0.549 | | +0.355 to +0.459 | | extracted core AC, code from the model |
| `calibration_mismatch` and `_ss_hot` (steps), 8 and 4 samples | <= 1 | 0 (7 samples), 1 (sample 7) | | 0 | | model with the engine |
| `damping_res1`, worst of the 32 codes | +-0.005 | +0.00249 | +0.00289 | +0.00320 | +0.00374 | extracted core AC in the network |
| `damping_res2`, worst of the 32 codes | +-0.005 | **+0.00585** | **+0.00539** | **+0.00635** | **+0.00709** | extracted core AC in the network |
| `model_sndr` (dB), -6 dBFS, worst of 8 offsets | >= 46 | 48.65 | 46.60 | 48.80 | 48.13 | model |
| `model_sndr_48` (dB, stretch) | >= 48 | the same figures, missed at ss_cold | | | | model |
| median of the 8 offsets at -6 dBFS (dB) | | 49.56 | 49.44 | 50.38 | 49.68 | model |
| `model_sndr_30` (dB), -30 dBFS, worst of 8 offsets | >= 18 | 22.74 | 23.75 | 23.72 | 20.16 | model |
| `overload_sndr` (dB), -6 dBFS over the 16,384 cycles after a 200-cycle 0 dBFS burst, worst of 8 offsets | >= 46 | 48.88 | 47.87 | 49.76 | 48.24 | model |
| `overload_res1`, median envelope from 256 cycles after the burst over the clean peak, worst offset | <= 1 | 0.882 | 0.878 | 0.863 | 0.888 | model |
| `overload_res2`, the same for resonator 2 | <= 1 | 0.777 | 0.755 | 0.733 | 0.798 | model |
| clean -6 dBFS peak a side, resonator 1 and 2, worst offset (V, no row) | | 0.197, 0.241 | 0.206, 0.252 | 0.200, 0.248 | 0.201, 0.243 | model |
| `noise` (dBFS), input-referred over the band, `.noise` estimate | <= -62 | -62.91 | -62.76 | **-61.30** | -64.54 | clock-stopped network, extracted core |
| `opamp_gbw` (MHz), resonator 2's network | >= 80 | 124.4 | 119.3 | 96.8 | 157.0 | extracted core |
| `opamp_pm` (deg), resonator 2's network | >= 55 | 78.2 | 78.9 | 79.8 | 76.3 | extracted core |
| `rest_hold` (dB), resonator 1 in calibration mode against modulator mode | <= -40 | -59.1 | -50.6 | -52.9 | -61.9 | extracted core |

Figures in parentheses have no row at that corner. The tone, its SNDR and the model agreement at ss_cold, ss_hot and ff_cold are those of run G4, when CI still ran them. CI now runs the transistor tone at tt only, because with all four tones it ran past its 120 minutes on this machine (Run times), and `make tone4_corners` runs all four corners outside CI and writes `doc/tone4_corners.txt`. It has not been run on the present commit (`signoff/pending`). Two rows are missed and stand in `signoff/pending`: resonator 2's damping at every corner, after three recorded attempts (design notes, "Resonator 2 overdamped in Bunif4's network"), and the noise estimate at ss_hot, with one recorded attempt (design notes, "Noise at ss_hot"). The -30 dBFS SNDR at ff_cold, missed in run E2 (17.11 dB), reads 20.16 dB. The ideal one-bit loop of the same NTF reads 51.35 dB and 21.66 dB at the worst offset (`bunif.fit4.ideal_loop_bits`, 16,384 cycles), so the model at -6 dBFS reads 2.6 to 4.8 dB under the ideal loop. In typical sample 7 the engine lands one code above the best (code 12 against 13), which leaves resonator 1 at +1.278%, the largest notch error of any sample. During a 0 dBFS burst the model's resonator 2 sits at its clipping knee (0.39 to 0.40 V a side) at every offset and resonator 1 reaches 0.33 to 0.40 V, and the median envelope over the first 256 cycles after the burst is already at most 0.892 (resonator 1) and 0.797 (resonator 2) of the clean peak at every corner (run G4's envelope records; design notes, "The overload row judged chance"), so no recovery mode was built; `make overload4` runs the same burst on the transistors at tt and was not run to its end (`signoff/pending`). The planted fault of Bunif4 ties resonator 1's reset switches to the inverted `cal_mode`, and the `rest4` bench catches it. `make spectrum4` runs 1,124 cycles with the last 1,024 kept and was not run, and the pending list says why.

Runs:
- E2: `.ci/run` from a fresh clone of commit dfd4a70 on the first-cut F DAC and Fc DAC, with an empty HOME, on this 8-core machine. At tt it read a +0.340 dB tone, 49.78 dB of SNDR over the 400 kept cycles, an F1 ratio of 0.3995 and 2.93 mW.
- F1: `signoff sim signoff/bunif4.toml fdac7 --corner X --samples 0` at each corner on commit ac428c1, the F DAC with rail inverters and dividers, and the same bench with the first-cut netlist at ss_cold (18.17%).
- G3: `.ci/run` from a fresh clone of commit 63df9f3 beside the shared folder, with an empty HOME, on this 8-core machine, in 77 minutes 56 s and 499 core-minutes. It ended SIGNOFF PASS bunif_core, SIGNOFF OPEN bunif with only `oscillation_frequency` open, and SIGNOFF FAIL bunif4, because all three gear attempts of the ff_cold tone stopped at cycle 39.5 (design notes, "Stops at the clock source's edge"). Its other Bunif4 figures are G1's.
- G4: `.ci/run` from a fresh clone of commit 0ac5f7e beside the shared folder, with an empty HOME, on this 8-core machine. It passed its 335 tests, ended SIGNOFF PASS bunif_core, SIGNOFF OPEN bunif with only `oscillation_frequency` open (37 of 38 rows, three faults of three), and SIGNOFF OPEN bunif4 with only `damping_res2` and `noise` open (25 of 27 rows, one fault of one), and exited 0. The ff_cold tone ran on the fourth attempt, gear at T/32 with `vntol=1e-5` and `abstol=1e-11`, and read G1's figures. Later commits change only the README, `doc/` and the reasons and unkeyed rows of `signoff/pending`, apart from commit d7faa54, which moves the overload criterion of the `model4` bench and the transistor run into one function of `bunif.model4` without changing it: the unit tests pass, and the model's overload run at ss_cold and -218.75 kHz on G4's parameters repeats G4's figures to the last digit. A `.ci/run` of commit d7faa54 (G5) was started, and its result is not recorded here.
- T4: `make tone4_mismatch` on commit e3d0157, four samples side by side beside run G4, each on the first transient attempt; its figures are in `doc/tone4_mismatch.txt`. The tone's bench path and netlists are those of the present commit, whose fourth transient attempt none of the samples needed.
- G1: `.ci/run` from a fresh clone of commit 41fdfd6 beside the shared folder, with an empty HOME, on this 8-core machine. It passed its 321 tests, ended SIGNOFF PASS bunif_core, SIGNOFF OPEN bunif with only `oscillation_frequency` open, and SIGNOFF FAIL bunif4, on resonator 2's damping and the noise at ss_hot (both pending) and on the op-amp deck's operating point at ss_cold, which gave no figure. The deck now gives the trim banks' floating plates a DC path, and `signoff sim signoff/bunif4.toml opamp4 --corner X --samples 0` on commit 45916e0 reads the figures above at every corner (124.4, 119.3, 96.8 and 157.0 MHz). G1's Bunif4 tones started on trapezoidal integration, stopped at every corner and finished on gear with a T/32 cap, which is now their first attempt, so the decks that now run first are those that finished in G1. The other later commits change only documents, the pending list and the Fc DAC's provenance line.

## Using the design

You need the tools of a chip design machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice), Magic, Netgen and KLayout, Icarus Verilog 12 or later, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The Makefile builds a virtual environment in `build/venv` with the Python packages of `requirements.txt`, and the core's GDS and its extraction in `build/layout/` from the layout script. `make layout` draws and extracts in a folder of its own under `build/layout/` and then renames both files into place, so you can run two targets that depend on it side by side.

| Command | What it does |
|---|---|
| `make check` | runs the Python tests, builds the layout and runs `signoff run` on `signoff/bunif.toml`, `signoff/bunif_core.toml` and `signoff/bunif4.toml` (the last beside the others on `JOBS4` cores, 3 by default, because its typical transistor tone is the longest run, and the others niced on the rest), the whole sign-off |
| `make layout` | draws the resonator core into `build/layout/bunif_res.gds` and extracts it with parallel devices merged into `build/layout/bunif_res.spice` |
| `make sim` | runs the typical-corner modulator bench alone (500 cycles, the last 400 kept), showing each block simulation and the transient's cycles as they pass, and writes `doc/spectrum.png` |
| `make cost` | runs 24 clocked cycles of the typical modulator with ngspice's `rusage` and prints the cost of a cycle (outside CI) |
| `make spectrum` | runs the typical-corner modulator over 1,124 cycles with the last 1,024 kept (outside CI) and writes `doc/spectrum_long.png` |
| `make crossed` | runs the crossed corners (outside CI) |
| `make fit` | simulates the loop's impulse response on the schematic at typical, fits the compensation taps by closed-loop fitting and rewrites the unit counts in `spice/bunif_fcdac.spice` |
| `make fit4` | simulates Bunif4's impulse responses on the extracted core at typical, fits k0, k1, F2's drive and the seven Fc taps, and rewrites `spice/bunif_fcdac7.spice` and F2's scale in `spice/bunif4_mod.spice` |
| `make cost4` | runs 24 clocked cycles of the typical Bunif4 modulator with `rusage` (outside CI) |
| `make spectrum4` | runs the typical Bunif4 modulator over 1,124 cycles with the last 1,024 kept and writes its SNDR to `doc/spectrum4.txt` (outside CI, about two hours) |
| `make tone4_corners` | runs Bunif4's tone of the `modulator4` bench at all four corners side by side and writes its figures to `doc/tone4_corners.txt` (outside CI, about 70 minutes) |
| `make tone4_mismatch` | runs the typical Bunif4 tone of the `modulator4` bench on four mismatch samples side by side and writes its figures to `doc/tone4_mismatch.txt` (outside CI, about an hour) |
| `make overload4` | runs the typical Bunif4 modulator over 1,112 cycles with a 0 dBFS burst over cycles 400 to 600 and writes each resonator's clean peak and envelope after the burst to `doc/overload4.txt` (outside CI, about two hours) |
| `make logic` | runs the calibration engine's self-checking cases and reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on the engine and times it at the slow and fast corners |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the records of the last `make check` |
| `make test` | runs the Python tests alone |

CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: op-amp, trim bank, resonator core, comparator, F DAC, Fc DAC, delay line and the top level `bunif_mod`, and Bunif4's 7-tap F DAC, Fc DAC, delay line and top level `bunif4_mod` |
| `layout/` | the Magic script of the resonator core and the GDS fix-up that marks its rppd resistors |
| `benches/` | ngspice decks and the command benches in Python |
| `rtl/` | the calibration engine in SystemVerilog |
| `model/` | the real-number models of Bunif and Bunif4 in SystemVerilog |
| `tb/` | the engine's testbench and reset test, and the model's testbench |
| `flow/` | the engine's OpenROAD flow settings, constraints and run script |
| `scripts/` | the tap fit on the schematic, the plots and the datasheet |
| `bunif/` | measurements, the tap fitter, the bench helpers and the model's parameter transfer |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `crossed/`, `long/` | configurations of the crossed corners, the long spectra, the cost runs, and Bunif4's mismatch tone and overload run, outside CI |
| `tests/` | unit tests of the measurements and the fitter, test cases and the planted faults |
| `doc/` | design review table, design notes and plots |

The modulator's ports, conditions and budgets are those of the architecture. Benches drive every input from 50 ohm, the clock through two `sg13g2_buf_1` with 100 ps edges, and load `dout` with a `sg13g2_dfrbp_1`.

## Run times

The clocked transistor runs set CI's time. `make cost` and `make cost4` run 24 clocked cycles of the typical modulator after reset with ngspice's `rusage` and print the solver's work a cycle. Bunif's clocked modulator runs use trapezoidal integration with KLU and a step cap of T/8, repeat a stop with `xmu=0.45` (ngspice's damping coefficient of the trapezoidal rule, 0.5 and undamped by default), and fall back to gear with a T/32 cap after a second stop. Bunif4's tone, the oscillator bench and both fits start on gear with the T/32 cap (design notes). After gear at T/32 come `trtol=1`, `reltol=1e-4`, and last gear at T/32 with `vntol=1e-5` and `abstol=1e-11`, which only Bunif4's ff_cold tone needs, so Bunif4's tone takes that attempt second (design notes, "Stops at the clock source's edge" and "CI past its two hours"). Run K5 ran both decks under both settings side by side, four runs at once on this machine:

| Design and settings | Points a cycle | Newton iterations a point | Equations | Device load | Seconds a cycle |
|---|---|---|---|---|---|
| Bunif, gear, T/32 | 91.8 | 4.66 | 4,718 | 83% | 2.97 |
| Bunif, trapezoidal, KLU, T/8 | 59.8 | 5.11 | 4,718 | 87% | 1.86 (0.63) |
| Bunif4, gear, T/32 | 94.8 | 4.68 | 6,864 | 83% | 6.04 |
| Bunif4, trapezoidal, KLU, T/8 | 62.4 | 5.47 | 6,864 | 90% | 4.35 (0.72) |

On this deck a Bunif4 cycle costs 2.3 Bunif cycles under the same settings, because the 29 flip-flops of its delay line are most of its devices. Bunif4's tone keeps gear (6.04 s, 3.2 Bunif cycles), because trapezoidal integration stopped its whole run at every corner in run G1, and the oscillator keeps it because trapezoidal integration at T/8 read the oscillation 0.1% low. A relative tolerance of 2e-3 on top of the present settings saved 0.89 (Bunif) and 0.91 (Bunif4) more in a second pair of runs side by side (run K6), and it stopped a whole Bunif4 transient on "timestep too small" in the design review, so it was not taken. Under the present settings Bunif's eight modulator runs kept every row (run B1):

| Bunif modulator | Tone (dB) | SNDR (dB) | F DAC ratio | Power (mW) | Model agreement (dB) |
|---|---|---|---|---|---|
| tt, gear (D2) | +0.414 | 37.71 | 0.4019 | 1.3121 | -0.359 |
| tt, trapezoidal (B1) | +0.257 | 37.86 | 0.4078 | 1.3134 | -0.201 |
| tt samples, gear (D2) | +0.139 to +0.264 | | | | |
| tt samples, trapezoidal (B1) | +0.139 to +0.303 | 39.10 to 41.56 | 0.4027 to 0.4065 | 1.3033 to 1.3481 | -0.187 to -0.099 |
| tt sample 4, gear after the trapezoidal stop (V1) | +0.139 | 39.72 | 0.4027 | 1.3481 | -0.099 |
| tt sample 4, `xmu=0.45` after the trapezoidal stop (V2) | -0.276 | 45.19 | 0.3886 | 1.3483 | +0.316 |
| ss_cold, gear (D2) | +0.007 | 39.10 | 0.395 | 1.084 | -0.135 |
| ss_cold, trapezoidal (B1) | -0.031 | 40.58 | 0.3943 | 1.0854 | -0.097 |
| ss_hot, gear (D2) | +0.491 | 38.63 | 0.405 | 1.101 | -0.390 |
| ss_hot, trapezoidal (B1) | +0.376 | 37.30 | 0.4025 | 1.1011 | -0.275 |
| ff_cold, gear (D2) | +0.111 | 38.60 | 0.401 | 1.556 | -0.236 |
| ff_cold, trapezoidal (B1) | +0.137 | 38.41 | 0.4049 | 1.5567 | -0.262 |

A one-bit loop does not repeat its bitstream under other solver settings, so the rows are compared, not the bits.

The block simulations behind the model (AC tables at 32 codes, the AC table with `osc` high, DAC probes, noise, tap delay and comparator offset) now take 91 to 99 s a run with eight runs side by side (run D1, the same in D2), against 4 to 18 minutes in run C3. Every command bench simulates its own.

Each bench's cost in run G4 (`.ci/run` from a fresh clone of commit 0ac5f7e, eight cores, this machine), from the first and last file that each run wrote, with up to fourteen CI runs sharing the eight cores and, over the whole run, the four typical Bunif4 tones with mismatch of `make tone4_mismatch` (niced) beside them, and over its first 40 minutes a copy of the ff_cold tone deck and the start of `make overload4`:

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| `modulator` (block simulations, then 502 clocked cycles) | 8 | 53.5 to 68.1 | 459 |
| `modulator4` (block simulations, then 502 clocked cycles; ff_cold with three stopped attempts first) | 4 | 67.7 to 88.7 | 296 |
| `calibration` | 16 | 1.1 to 7.4 | 62 |
| `oscillator` | 4 | 11.3 to 24.0 | 59 |
| `model4` (with the overload records) | 4 | 9.3 to 9.9 | 39 |
| `calibration4` (mismatch samples) | 12 | 2.8 to 3.3 | 37 |
| `model` (65,536-cycle records) | 4 | 8.4 to 9.7 | 36 |
| `comparator` | 8 | 2.6 to 3.2 | 23 |
| `fdac7` | 4 | 3.6 to 3.9 | 15 |
| `summing`, `flow`, `opamp`, `startup`, `logic`, `fit`, `rest4`, `opamp4`, `fit4` and the core's `opamp` | 30 | 0 to 4.2 | 27 |
| the whole `.ci/run` | | 92 minutes 29 s | 618 core-minutes of user and system time |

Run G3, with the model's 65,536-cycle records but without Bunif4's mismatch and overload rows, took 77 minutes 56 s and 499 core-minutes, and stopped at Bunif4's ff_cold tone. G4's core-minutes hold CI's work alone, including the three stopped attempts of the ff_cold tone, while its wall time also holds the long-record runs beside it, which a quiet machine would not have. CI meets the architecture's 100 minutes on eight cores. Two cores would need at least 309 minutes for G4's work, so the goal of 100 minutes on two cores is missed, and a two-core run was not made. The eight 502-cycle Bunif tones, which the locked rows `tone` and `tone_mismatch` need at 400 kept cycles after 100, and the four Bunif4 tones are three quarters of the work. No record was shortened and no sample dropped.

The machine is slower now: a Bunif cycle costs 2.08 s alone (run K8) against 1.86 s with four runs side by side in run K5, so G4's work takes longer than it did. Eight copies of the 24-cycle cost deck side by side each take 1.3 times as long as one alone (run S1), and with fourteen CI runs on the eight cores Bunif4's tones ran at about 13 s a cycle, against 6.04 s in run K5, and Bunif's niced tones at 9 s (run H3), so the machine gave about five cores' worth of work and CI with all four Bunif4 tones would have needed about 120 minutes. CI now runs Bunif4's transistor tone at tt only, `make tone4_corners` runs the other corners, and `make check` holds CI's runs to the core count, with Bunif4's configuration on three cores and Bunif's and the core's on the other five. So run, CI took 95 minutes 31 s and 611 core-minutes of user and system time (run H4), with the typical Bunif4 tone the longest single run at 82 minutes and the core's configuration in its last few minutes. On a 36.8-cycle copy of Bunif4's ss_cold tone deck, four runs side by side (run K7), gear with the T/32 cap took 280.7 s, gear with KLU and a T/8 cap 240.4 s, trapezoidal integration with KLU and `xmu=0.3` 207.4 s, and with a T/16 cap 200.3 s, but both stopped whole tones, the T/16 cap at every corner (runs X3 and X4), so Bunif4's tone keeps gear.

Runs:
- K0: `make cost` in a copy of commit 26ab4d7 with the cost bench added.
- K5: `make cost` and `make cost4` on commit 379fa85 and, for the gear rows, in a checkout of commit 10ecc97, whose decks are the same, all four side by side on this machine in one hour.
- K6: the same two decks on commit 379fa85 beside a copy whose first transient attempt takes `reltol=2e-3`, four runs side by side, while other simulations ran: 3.65 and 3.24 s a Bunif cycle, 5.86 and 5.35 s a Bunif4 cycle.
- B1: `signoff sim signoff/bunif.toml modulator --corner X` at each corner on commit 379fa85 (the tt corner with its four mismatch samples, the others with `--samples 0`), two to five runs side by side.
- K1: `make cost` on commit c5df0d6, whose transient is that of this commit.
- D1: `.ci/run` from a fresh clone of commit d88e03c beside the shared folder, with an empty HOME, on this 8-core machine. It ended SIGNOFF FAIL on three items that were then mended: the logic cases lacked the model's new oscillation shift, the block network's seed at ss_hot sample 4 needed ngspice's transient operating point, and the out-of-reach attempts were not named as files.
- D2: `.ci/run` from a fresh clone of commit 8f59156, the mended code, with an empty HOME, on this 8-core machine. It passed its 216 tests, ended SIGNOFF PASS on `bunif_core` and SIGNOFF OPEN on `bunif` with only `oscillation_frequency` open (37 of 38 rows, three faults of three), and exited 0. Its figures are those of D1 wherever D1 gave one.
- G3 and G4: see Bunif4 results.
- H1: `.ci/run` from a fresh clone of commit 0a655f1 beside the shared folder, with an empty HOME, on this 8-core machine, in 137 minutes. It passed its 336 tests, ended SIGNOFF PASS bunif_core and SIGNOFF OPEN bunif4 with G4's open rows, and SIGNOFF FAIL bunif, because the gear repeat of typical sample 4's tone ran past the `modulator` bench's 100-minute time-out (design notes, "Typical sample 4 stopped on trapezoidal integration"). Its other seven Bunif tones read run B1's figures.
- V1: `signoff sim signoff/bunif.toml modulator --corner tt -j 5` on commit 0a655f1 with the 150-minute time-out, five runs side by side, in 43 minutes. The nominal run and samples 1 to 3 read B1's figures, and sample 4 stopped on trapezoidal integration again and read the figures of the table above on gear.
- H2: `.ci/run` from a fresh clone of commit 9a6b02d beside the shared folder, with an empty HOME, on this 8-core machine, ended after 102 minutes with all twelve transistor tones still running. The same commit's CI did not finish inside its 120 minutes.
- X1: copies of typical sample 4's trapezoidal deck from run H2, run to 4 us, five side by side on this machine (design notes, "CI past its two hours").
- X2: `signoff sim signoff/bunif4.toml modulator4 --samples 0 -j 4` on a tree of commit 9a6b02d whose Bunif4 tone started on trapezoidal integration with `xmu=0.45`, ended after every corner's first attempt had stopped, and copies of the ss_cold deck run to 1.15 us, four side by side.
- V2: `signoff sim signoff/bunif.toml modulator --corner tt -j 5` on the tree that became commit 573dd52, five runs side by side beside run X2, in 33 minutes. The nominal run and samples 1 to 3 read B1's figures, and sample 4 read the figures of the table above on the damped repeat.
- H3: `.ci/run` from a fresh clone of commit 573dd52 beside the shared folder, with an empty HOME, on this 8-core machine, ended after 35 minutes, when Bunif4's ff_cold tone had passed its stop on the second attempt and the tones' pace pointed to about 120 minutes in all.
- K8: `make cost` on commit 9a6b02d, alone on this machine: 2.08 s a cycle, 59.8 points a cycle, 5.11 Newton iterations a point.
- S1: one, four and eight copies of the `make cost` deck of commit 9a6b02d side by side on this machine: 54.1 s alone, 59.9 to 70.1 s four at once, 65.8 to 71.2 s eight at once.
- K7: four copies of Bunif4's ss_cold tone deck from run X2 under other solver settings, run to 1.15 us side by side.
- X3: `signoff sim signoff/bunif4.toml modulator4 --samples 0 -j 4` on trees of commit 573dd52 whose Bunif4 tone started on trapezoidal integration with KLU and `xmu=0.3`, or with KLU and a T/16 cap, the two side by side. `xmu=0.3` stopped tt at 3.640625 us, ss_cold at 1.765625 us and ff_cold at 2.109375 us, and the T/16 cap stopped ss_cold at 2.265625 us, ss_hot at 1.390625 us and ff_cold at 3.484375 us. Both were ended there, with ss_hot (`xmu=0.3`) and tt (T/16) still running past cycle 100.
- H4: `.ci/run` from a fresh clone of commit 2efeb4c beside the shared folder, with an empty HOME, on this 8-core machine, in 95 minutes 31 s and 611 core-minutes, with run X4 beside it from its 31st to its 61st minute. It passed its 336 tests, ended SIGNOFF OPEN bunif with only `oscillation_frequency` open (37 of 38 rows), SIGNOFF PASS bunif_core and SIGNOFF OPEN bunif4 with only `damping_res2` and `noise` open (25 of 27 rows), and exited 0. Bunif's eight tones read run B1's figures and sample 4 run V2's, and Bunif4's typical tone read run G4's. Later commits change the README, `doc/` and `signoff/pending`, name the transient attempts in `bunif/bench.py` (the lists hold the same tuples in the same order, which a comparison with the older module confirmed, and the 336 unit tests pass), let `make cost4` take Bunif4's order, whose first attempt is the same, and reword one row's reason in `signoff/bunif4.toml`.
- X4: the T/16 tree of run X3 at tt alone, `signoff sim signoff/bunif4.toml modulator4 --corner tt --samples 0` beside run H4. It stopped at 7.578125 us, cycle 242.5, and was ended there.
- G1: `.ci/run` from a fresh clone of commit 41fdfd6 beside the shared folder, with an empty HOME, on this 8-core machine (see Bunif4 results). It exited 2 after 77 minutes 47 s, on the op-amp deck of Bunif4 at ss_cold, which was then mended.
