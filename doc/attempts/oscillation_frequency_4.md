# Oscillation frequency, attempt 4

Change: the oscillation cell's tails at 0.78 of 1.8 uA, Ra and Rb at 0.86 of their length (ratio 2.14), on a copy of the core.

Result: -0.180% (tt), +0.149% (ss_cold), -0.121% (ss_hot) and -0.145% (ff_cold), against +-0.1%, with 128 to 175 mV a side.

Run: oscillator bench at each corner on the copy.
