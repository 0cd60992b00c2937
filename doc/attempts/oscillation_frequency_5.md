# Oscillation frequency, attempt 5

Change: tails at 0.78 of 1.8 uA, Ra 139.2 um and Rb 2 x 150.76 um (ratio 2.17), on a copy of the core.

Result: -0.126% (tt), +0.205% (ss_cold), -0.066% (ss_hot) and -0.090% (ff_cold), against +-0.1%, with 170 to 202 mV a side.

Run: oscillator bench at each corner on the copy.
