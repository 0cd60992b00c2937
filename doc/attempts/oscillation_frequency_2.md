# Oscillation frequency, attempt 2

Change: Rb lengthened to 2.08 times Ra.

Result: +0.029% (tt), +0.136% (ss_hot) and +0.066% (ff_cold), against +-0.1%, with 269 to 274 mV a side. ss_cold was not run.

Run: `signoff sim signoff/bunif.toml oscillator --corner X --samples 0` at each corner.
