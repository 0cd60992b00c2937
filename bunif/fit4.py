"""Fourth-order compensation tap fitter"""

import argparse
import math
import sys

import numpy as np
from scipy import linalg

from bunif import fit
from bunif.fit import FitError, Rounding, check_basis, ntf_error_pct

# Loop conventions, as in the second-order fitter, with the clock period as
# the time unit and bit v[n] decided at t = n. Resonator 2 takes resonator 1's
# output at unit gain plus the F2 current. The comparator sees
# y[n] = -(k0 x1[n] + k1 x2[n] + sum_k Fc_k v[n - 2 - 2k]), where the part of
# x2 driven by F2 enters through k1 k2.
OMEGA = fit.OMEGA
F_TAPS = tuple(count / 36 for count in (2, -5, 7, -8, 7, -5, 2))
F1_START = 2.5
F2_START = 1.0
BUNIF_F1_START = 1.0
FC_DELAYS = tuple(2 + 2 * tap for tap in range(len(F_TAPS)))
NTF_NUMERATOR = (1.0, 0.0, 2.0, 0.0, 1.0)
NTF_DENOMINATOR = (1.0, 0.0, 1.2251, 0.0, 0.4415)
NAMES = ("k0", "k1", "k12", *(f"fc{tap}" for tap in range(len(F_TAPS))))
STRING_NAMES = ("k0", "k1", *NAMES[3:])

# Count singular values under 1e-9 of the largest as zero. Columns that are
# equal in exact arithmetic (F1 on Bunif's timing) differ by about 1e-13 here
# after the matrix exponentials, which numpy's default tolerance counts.
RANK_TOLERANCE = 1e-9


def target_response(samples):
    return fit.target_response(samples, NTF_NUMERATOR, NTF_DENOMINATOR)


def cascade_system(omega=OMEGA, rn=1.0):
    """State space of two resonators -rn omega (s + omega) / (s^2 + omega^2) in cascade.

    The input is resonator 1's current; the two output rows are x1 and x2.
    """
    single = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    drive = np.array([0.0, 1.0])
    output = -rn * omega * np.array([omega, 1.0])
    a = np.zeros((4, 4))
    a[:2, :2] = single
    a[2:, 2:] = single
    a[2:, :2] = np.outer(drive, output)
    b = np.array([0.0, 1.0, 0.0, 0.0])
    c = np.zeros((2, 4))
    c[0, :2] = output
    c[1, 2:] = output
    return a, b, c


def cascade_pulse(t, start, stop, omega=OMEGA, rn=1.0):
    """Outputs x1 and x2 at times t for a unit current pulse into resonator 1 from start to stop.

    The state is integrated exactly over the part of the pulse that has
    arrived, through the exponential of the matrix augmented by the input.
    """
    a, b, c = cascade_system(omega, rn)
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a
    augmented[:4, 4] = b
    times = np.atleast_1d(np.asarray(t, dtype=float))
    outputs = np.zeros((2, times.size))
    for index, time in enumerate(times):
        if time <= start:
            continue
        state = linalg.expm(augmented * (min(time, stop) - start))[:4, 4]
        if time > stop:
            state = linalg.expm(a * (time - stop)) @ state
        outputs[:, index] = c @ state
    return outputs


def ideal_responses(samples, omega=OMEGA, rn=1.0, delay=0.0, f1_start=F1_START):
    """Basis responses of the analytic loop, one row per weight (k0, k1, k12, Fc0 .. Fc6).

    A delay (in clock periods) shifts every F1 and F2 pulse, as a
    flip-flop's clock-to-output time would. f1_start sets the first F1
    pulse's start, BUNIF_F1_START for Bunif's rising-edge timing.
    """
    if not isinstance(samples, (int, np.integer)) or samples < FC_DELAYS[-1] + 2:
        raise FitError(f"need an integer count of at least {FC_DELAYS[-1] + 2} samples")
    n = np.arange(samples, dtype=float)
    basis = np.zeros((len(NAMES), samples))

    # Sample both resonators under the F1 pulse train
    for tap, height in enumerate(F_TAPS):
        start = f1_start + 2 * tap + delay
        x1, x2 = cascade_pulse(n, start, start + 1, omega, rn)
        basis[0] += height * x1
        basis[1] += height * x2

    # Sample resonator 2 under the F2 pulse train
    for tap, height in enumerate(F_TAPS):
        start = F2_START + 2 * tap + delay
        basis[2] += height * fit.resonator_pulse(n, start, start + 1, omega, rn)

    # Place the direct Fc taps
    for row, fc_delay in enumerate(FC_DELAYS, start=3):
        basis[row, fc_delay] = 1.0
    return basis


def fit_weights(basis_responses, samples=64):
    """Closed-loop fit of the ten weights to the fourth-order NTF; fails on a rank-deficient system."""
    basis = check_basis(basis_responses, samples)
    if basis.shape[0] != len(NAMES):
        raise FitError(f"{basis.shape[0]} basis responses, expected {len(NAMES)} ({', '.join(NAMES)})")
    return fit.fit(basis, samples, NTF_NUMERATOR, NTF_DENOMINATOR, RANK_TOLERANCE)


def round_to_units(weights, conversion, k0_count, max_count=64, basis_responses=None):
    """Round k0, k1 and the Fc weights to whole rppd unit counts against the k0 path.

    k0 and k1 are strings from the resonator outputs, which swing in the same
    units, so k1's conductance over k0's is |k1 / k0|. An Fc tap's
    conductance over k0's is conversion * |Fc / k0|. k12 is built in the F2
    DAC and is kept as fitted. Counts come in STRING_NAMES order, 0 for a
    string longer than max_count; weights are all ten as built.
    weight_error is the largest weight change over the largest weight, and
    error_pct the NTF error that the built weights leave (with the basis
    responses, else NaN).
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(NAMES),) or not np.all(np.isfinite(weights)):
        raise FitError(f"weights must be {len(NAMES)} finite values ({', '.join(NAMES)})")
    if not isinstance(conversion, (int, float, np.number)) or not math.isfinite(conversion) or conversion <= 0:
        raise FitError("conversion must be positive and finite")

    # Round the strings against k0
    strings = np.delete(weights, 2)
    rounding = fit.round_to_units(strings, [1.0] + [float(conversion)] * (strings.size - 2), k0_count, max_count)
    built = np.insert(rounding.weights, 2, weights[2])
    weight_error = float(np.max(np.abs(built - weights)) / np.max(np.abs(weights)))

    error_pct = math.nan
    if basis_responses is not None:
        basis = check_basis(basis_responses, np.shape(basis_responses)[-1])
        if basis.shape[0] != len(NAMES):
            raise FitError(f"{basis.shape[0]} basis responses for {len(NAMES)} weights")
        _, error_pct = ntf_error_pct(built, basis, target_response(basis.shape[1]))
    return Rounding(rounding.counts, built, weight_error, error_pct)


def ideal_loop_bits(stimulus):
    """Bitstream of the fourth-order NTF's own one-bit loop, noiseless (see fit.ideal_loop_bits)."""
    return fit.ideal_loop_bits(stimulus, NTF_NUMERATOR, NTF_DENOMINATOR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bunif.fit4", description="Fit the fourth-order loop's weights.")
    parser.add_argument("source", choices=["ideal"], help="basis responses to fit (ideal: the analytic resonators)")
    parser.add_argument("--samples", type=int, default=64)
    options = parser.parse_args(argv)

    try:
        # Build the basis
        print(f"building ideal basis responses over {options.samples} samples", flush=True)
        basis = ideal_responses(options.samples)

        # Fit and report
        print("solving the closed-loop least-squares system", flush=True)
        result = fit_weights(basis, options.samples)
        for name, weight in zip(NAMES, result.weights):
            print(f"  {name:4s} {weight:+.6f}", flush=True)
        print(f"  k2   {result.weights[2] / result.weights[1]:+.6f}", flush=True)
        print(f"  Fc sum {np.sum(result.weights[3:]):+.6f}", flush=True)
        if not math.isfinite(result.error_pct):
            raise FitError("the NTF error is not finite")
        print(f"ideal_error_pct = {result.error_pct:.6g}", flush=True)
    except Exception as error:
        print(f"fit failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
