# Oscillation frequency, attempt 6

Change: as attempt 5, with 4 um tail devices for more headroom at ss_cold, on a copy of the core.

Result: -0.119% (tt), +0.156% (ss_cold), -0.081% (ss_hot) and -0.085% (ff_cold), against +-0.1%, with 149 to 195 mV a side. The spread between ss_cold and tt is 0.275% against a window of 0.2%, and the small-signal start margin halves (-0.011 at tt).

Run: oscillator bench at each corner on the copy.
