# Oscillation frequency, attempt 3

Change: Rb at 2.14 times Ra, the core as built.

Result: -0.047% (tt), +0.40% (ss_cold), +0.064% (ss_hot) and -0.009% (ff_cold), against +-0.1%. The error at each corner is a fixed offset of -0.21% to -0.28% plus a share that grows with the amplitude, 0.0009 to 0.0012 %/mV at tt, ss_hot and ff_cold but 0.0022 to 0.003 %/mV at ss_cold, where the pair's tail has the least headroom. The ratio moves every corner together, by about -1.3% per unit of ratio, so it cannot close the spread alone.

Run: oscillator bench in `.ci/run` (runs C3 and CF in the README); the same figures within 0.02% after the merged extraction and the fast comparator.
