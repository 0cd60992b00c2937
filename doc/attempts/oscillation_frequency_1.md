# Oscillation frequency, attempt 1

Change: Rb lengthened to 1.79 times Ra, from the first drawn core whose oscillation sat +0.60% (tt), +0.67% (ss_hot) and +0.65% (ff_cold) above the AC notch at the best code.

Result: +0.47% (tt) and +0.56% (ss_hot), against +-0.1%.

Run: `signoff sim signoff/bunif.toml oscillator --corner X --samples 0` at each corner, on the core of that time.
