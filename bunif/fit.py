"""Compensation tap fitter"""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np
from scipy import linalg, signal

# Loop conventions, with the clock period as the time unit. Bit v[n] is decided
# at t = n. The comparator sees y[n] = -(k0 r[n] + sum_k Fc_k v[n - 2 - 2k]),
# where r is the resonator output, so the loop filter is
# l[n] = k0 lF[n] + sum_k Fc_k delta[n - 2 - 2k] and NTF = 1 / (1 + L).
OMEGA = math.pi / 2
F_PULSES = ((1, 2, 0.25), (3, 4, -0.25), (5, 6, 0.25), (7, 8, -0.25))
FC_DELAYS = (2, 4, 6, 8)
NTF_NUMERATOR = (1.0, 0.0, 1.0)
NTF_DENOMINATOR = (1.0, 0.0, 1.0 / 3.0)
NAMES = ("k0", "fc0", "fc1", "fc2", "fc3")


class FitError(ValueError):
    """A basis or weight set that the fitter cannot use."""


class Fit(NamedTuple):
    weights: np.ndarray
    h_fit: np.ndarray
    h_target: np.ndarray
    error_pct: float


class Rounding(NamedTuple):
    counts: np.ndarray
    weights: np.ndarray
    weight_error: float
    error_pct: float


def target_response(samples, numerator=NTF_NUMERATOR, denominator=NTF_DENOMINATOR):
    impulse = np.zeros(samples)
    impulse[0] = 1.0
    return signal.lfilter(numerator, denominator, impulse)


def resonator_pulse(t, start, stop, omega=OMEGA, rn=1.0):
    """Resonator output at times t for a unit current pulse from start to stop.

    The transfer -rn omega (s + omega) / (s^2 + omega^2) has the impulse
    response -rn omega (cos omega u + sin omega u), integrated here exactly
    over the part of the pulse that has arrived.
    """
    t = np.asarray(t, dtype=float)
    newest = np.clip(t - stop, 0.0, None)
    oldest = np.clip(t - start, 0.0, None)

    def primitive(u):
        return np.sin(omega * u) - np.cos(omega * u)

    return -rn * (primitive(oldest) - primitive(newest))


def ideal_responses(samples, omega=OMEGA, rn=1.0, delay=0.0):
    """Basis responses of the analytic loop, one row per weight (k0, Fc0 .. Fc3).

    A delay (in clock periods) shifts every F pulse, as a flip-flop's
    clock-to-output time would.
    """
    if not isinstance(samples, (int, np.integer)) or samples < FC_DELAYS[-1] + 2:
        raise FitError(f"need an integer count of at least {FC_DELAYS[-1] + 2} samples")
    n = np.arange(samples, dtype=float)
    basis = np.zeros((1 + len(FC_DELAYS), samples))

    # Sample the resonator under the F pulse train
    for start, stop, height in F_PULSES:
        basis[0] += height * resonator_pulse(n, start + delay, stop + delay, omega, rn)

    # Place the direct Fc taps
    for row, delay in enumerate(FC_DELAYS, start=1):
        basis[row, delay] = 1.0
    return basis


def ntf_response(loop, samples):
    """Impulse response of 1 / (1 + L) from the loop filter's impulse response."""
    loop = np.asarray(loop, dtype=float)[:samples]
    if 1 + loop[0] == 0:
        raise FitError("the loop has a delay-free path of -1")
    h = np.zeros(samples)
    for n in range(samples):
        past = np.dot(loop[1 : n + 1], h[n - 1 :: -1]) if n else 0.0
        h[n] = ((1.0 if n == 0 else 0.0) - past) / (1 + loop[0])
    return h


def check_basis(basis_responses, samples):
    try:
        basis = np.asarray(basis_responses, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("basis responses are not numeric") from error
    if basis.ndim != 2 or basis.shape[0] < 1:
        raise FitError(f"basis responses must be one row per weight, got shape {basis.shape}")
    if not isinstance(samples, (int, np.integer)) or samples < 2 * basis.shape[0] + 1:
        raise FitError(f"need an integer count of at least {2 * basis.shape[0] + 1} samples")
    if basis.shape[1] < samples:
        raise FitError(f"basis responses hold {basis.shape[1]} samples, {samples} requested")
    basis = basis[:, :samples]
    if not np.all(np.isfinite(basis)):
        raise FitError("basis responses hold NaN or infinite values")
    return basis


def ntf_error_pct(weights, basis, h_target):
    h_fit = ntf_response(weights @ basis, basis.shape[1])
    return h_fit, float(np.max(np.abs(h_fit - h_target)) / np.max(np.abs(h_target)) * 100)


def fit(basis_responses, samples=64, numerator=NTF_NUMERATOR, denominator=NTF_DENOMINATOR, rank_tolerance=None):
    """Closed-loop fit of the weights of the basis responses to the target NTF.

    With h the target NTF's impulse response and b_i the basis responses,
    sum_i w_i (b_i * h)[n] = delta[n] - h[n] is solved by least squares over
    n = 1 .. samples - 1 (row n = 0 holds only a delay-free path). A
    rank_tolerance, relative to the largest singular value, counts smaller
    ones as zero (None keeps numpy's rounding-level default).
    """
    basis = check_basis(basis_responses, samples)
    h_target = target_response(samples, numerator, denominator)

    # Convolve each basis response with the target
    columns = np.column_stack([np.convolve(row, h_target)[:samples] for row in basis])
    rhs = -h_target.copy()
    rhs[0] += 1.0

    # Solve the least-squares system
    matrix, rhs = columns[1:], rhs[1:]
    tolerance = None
    if rank_tolerance is not None:
        tolerance = rank_tolerance * np.linalg.norm(matrix, 2)
    if np.linalg.matrix_rank(matrix, tol=tolerance) < basis.shape[0]:
        raise FitError("basis responses are linearly dependent or empty")
    weights, _, _, _ = linalg.lstsq(matrix, rhs)

    h_fit, error_pct = ntf_error_pct(weights, basis, h_target)
    return Fit(weights, h_fit, h_target, error_pct)


def round_to_units(weights, conversion, k0_count, max_count=64, basis_responses=None):
    """Round the Fc weights to whole rppd unit counts against the k0 path.

    Each path is a series string of unit resistors, so its conductance goes
    as 1/count. A tap's conductance over the k0 path's is conversion *
    |Fc / k0|, and the k0 path has k0_count units. The conversion may be one
    number or one per tap. A tap that would need more than max_count units
    is left out (count 0). The returned weights are the ones that the counts
    build. weight_error is the largest weight change over the largest
    weight. With the basis responses, error_pct is the NTF error that the
    rounded weights leave, else NaN.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or weights.size < 2 or not np.all(np.isfinite(weights)):
        raise FitError("weights must be k0 followed by finite Fc weights")
    try:
        conversion = np.asarray(conversion, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("conversion is not numeric") from error
    if conversion.ndim > 1 or (conversion.ndim == 1 and conversion.size != weights.size - 1):
        raise FitError(f"conversion must be one number or {weights.size - 1}, one per tap")
    if not np.all(np.isfinite(conversion)) or np.any(conversion <= 0):
        raise FitError("conversion must be positive and finite")
    if not isinstance(k0_count, (int, np.integer)) or not 0 < k0_count <= max_count:
        raise FitError(f"k0 count must be a whole number from 1 to {max_count}")
    k0 = weights[0]
    if k0 == 0:
        raise FitError("k0 is zero, so the taps have no reference")

    # Round each tap's string length
    ratio = conversion * np.abs(weights[1:] / k0)
    counts = np.zeros(ratio.size, dtype=int)
    usable = ratio * max_count >= k0_count
    counts[usable] = np.maximum(1, np.rint(k0_count / ratio[usable])).astype(int)
    too_long = usable & (counts > max_count)
    counts[too_long] = 0

    # Rebuild the weights from the counts
    built = np.zeros(ratio.size)
    built[counts > 0] = k0_count / counts[counts > 0]
    rounded = np.concatenate([[k0], np.sign(weights[1:]) * built * abs(k0) / conversion])
    weight_error = float(np.max(np.abs(rounded - weights)) / np.max(np.abs(weights)))

    error_pct = math.nan
    if basis_responses is not None:
        basis = check_basis(basis_responses, np.shape(basis_responses)[-1])
        if basis.shape[0] != weights.size:
            raise FitError(f"{basis.shape[0]} basis responses for {weights.size} weights")
        _, error_pct = ntf_error_pct(rounded, basis, target_response(basis.shape[1]))
    return Rounding(np.concatenate([[k0_count], counts]), rounded, weight_error, error_pct)


def ideal_loop_bits(stimulus, numerator=NTF_NUMERATOR, denominator=NTF_DENOMINATOR):
    """Bitstream of the target NTF's own loop with a one-bit quantizer and no noise.

    The comparator sees y = -L (v - u), with L = D/N - 1 from the target
    NTF = N/D, so NTF = 1/(1 + L) and the input's transfer is L/(1 + L),
    which is 1 at fs/4. As a difference equation,
    y[n] = sum_k (N - D)_k e[n - k] - sum_k N_k y[n - k] over k >= 1, with
    e = v - u, and v[n] = +1 when y[n] >= 0, else -1. A datasheet reference
    for the model, not a figure of the circuit.
    """
    try:
        u = np.asarray(stimulus, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("stimulus is not numeric") from error
    if u.ndim != 1 or u.size < 8 or not np.all(np.isfinite(u)):
        raise FitError("stimulus must be a finite record of at least 8 samples")
    numerator = np.asarray(numerator, dtype=float)
    b = numerator - np.asarray(denominator, dtype=float)
    order = numerator.size - 1
    y = np.zeros(u.size)
    v = np.zeros(u.size)
    for n in range(u.size):
        for k in range(1, min(order, n) + 1):
            y[n] += b[k] * (v[n - k] - u[n - k]) - numerator[k] * y[n - k]
        v[n] = 1.0 if y[n] >= 0 else -1.0
    return v


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bunif.fit", description="Fit the compensation FIR DAC taps.")
    parser.add_argument("source", choices=["ideal"], help="basis responses to fit (ideal: the analytic resonator)")
    parser.add_argument("--samples", type=int, default=64)
    options = parser.parse_args(argv)

    try:
        # Build the basis
        print(f"building ideal basis responses over {options.samples} samples", flush=True)
        basis = ideal_responses(options.samples)

        # Fit and report
        print("solving the closed-loop least-squares system", flush=True)
        result = fit(basis, options.samples)
        for name, weight in zip(NAMES, result.weights):
            print(f"  {name:4s} {weight:+.6f}", flush=True)
        if not math.isfinite(result.error_pct):
            raise FitError("the NTF error is not finite")
        print(f"ideal_error_pct = {result.error_pct:.6g}", flush=True)
    except Exception as error:
        print(f"fit failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
