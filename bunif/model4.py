# Bunif4 real-number model: parameters from block simulations, and runs in Icarus

import math

import numpy as np
from scipy import linalg, signal

from . import bench, model

SOURCES = ("model/bunif4_model.sv", "rtl/bunif_cal.sv", "tb/bunif4_model_tb.sv")
TAPS = 7
F_UNITS = (2, -5, 7, -8, 7, -5, 2)
F_TAPS = tuple(units / 36 for units in F_UNITS)
SCALARS = ("res1_gain", "res1_zero", "res1_clip_v", "res2_gain", "res2_zero", "res2_clip_v", "k0", "k1",
           "f1_delay_ns", "f2_delay_ns", "zeta_osc", "osc_limit_v", "osc_shift", "comp_offset_v", "comp_noise_v",
           "input_noise_vrthz")
FULL_SCALE_V = 2 * bench.FULL_SCALE    # differential input amplitude at 0 dBFS

# Loop conventions of the ideal fit, with the clock period as the time unit.
# Bit v[n] is decided at t = n. Resonator 1 takes the F1 pulses (n+2.5+2k to
# n+3.5+2k) less the input, resonator 2 takes resonator 1's output and k2
# times the F2 pulses (n+1+2k to n+2+2k), each resonator is
# w (s + w) / (s^2 + w^2) with w = pi/2, and the comparator sees
# y[n] = -(k0 r1[n] + k1 r2[n] + sum_k Fc_k v[n - 2 - 2k]), so NTF = 1 / (1 + L).
OMEGA = math.pi / 2
F1_START = 2.5
F2_START = 1.0
NTF_NUMERATOR = (1.0, 0.0, 2.0, 0.0, 1.0)
NTF_DENOMINATOR = (1.0, 0.0, 1.2251, 0.0, 0.4415)
WEIGHTS = ("k0", "k1", "k1k2") + tuple(f"fc{tap}" for tap in range(TAPS))

# Volts of each resonator's differential output per loop unit in the ideal
# parameters, so that at -6 dBFS resonator 1 peaks near 0.5 V and resonator 2
# near 0.5 V, as the swing budget has it.
IDEAL_VOLTS_1 = 0.06
IDEAL_VOLTS_2 = 0.01
IDEAL_CLIP_V = 1.0


def names():
    """Every parameter the model reads, in the model's own order."""
    keys = list(SCALARS)
    keys += [f"f1_tap{tap}_v" for tap in range(TAPS)]
    keys += [f"f2_tap{tap}_v" for tap in range(TAPS)]
    keys += [f"fc_tap{tap}_v" for tap in range(TAPS)]
    for stem in ("res1_f0", "res1_zeta", "res2_f0", "res2_zeta"):
        keys += [f"{stem}_{code:02d}" for code in range(bench.CODES)]
    return keys


def write_parameters(parameters, path, note):
    return model.write_parameters(parameters, path, note, keys=names())


def read_parameters(path):
    return model.read_parameters(path, keys=names())


def compile_model(folder):
    return model.compile_model(folder, sources=SOURCES, name="bunif4_model")


def cascade_matrices(zeta=0.0):
    """State space of the two ideal resonators in cascade, states (x1, x1', x2, x2'), inputs (u1, u2)."""
    a = np.zeros((4, 4))
    b = np.zeros((4, 2))
    a[0, 1] = a[2, 3] = 1.0
    a[1, 0] = a[3, 2] = -OMEGA ** 2
    a[1, 1] = a[3, 3] = -2 * zeta * OMEGA
    b[1, 0] = b[3, 1] = 1.0
    # resonator 1's output w (x1' + w x1) drives resonator 2
    a[3, 0] += OMEGA ** 2
    a[3, 1] += OMEGA
    c = np.array([[OMEGA ** 2, OMEGA, 0.0, 0.0], [0.0, 0.0, OMEGA ** 2, OMEGA]])
    return a, b, c


def discretise(a, b, step):
    size, inputs = b.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a * step
    augmented[:size, size:] = b * step
    exponential = linalg.expm(augmented)
    return exponential[:size, :size], exponential[:size, size:]


def ideal_responses(samples):
    """Sampled basis responses of the ideal loop, one row per weight in WEIGHTS."""
    a, b, c = cascade_matrices()
    phi, gamma = discretise(a, b, 0.5)
    rows = []
    for column, start in ((0, F1_START), (1, F2_START)):
        state = np.zeros(4)
        outputs = []
        for half in range(2 * samples):
            time = half / 2
            if half % 2 == 0:
                outputs.append(c @ state)
            drive = np.zeros(2)
            for tap, weight in enumerate(F_TAPS):
                if start + 2 * tap <= time < start + 2 * tap + 1:
                    drive[column] = weight
            state = phi @ state + gamma @ drive
        rows.append(np.array(outputs))
    basis = [rows[0][:, 0], rows[0][:, 1], rows[1][:, 1]]
    for tap in range(TAPS):
        impulse = np.zeros(samples)
        impulse[2 + 2 * tap] = 1.0
        basis.append(impulse)
    return np.array(basis)


def target_response(samples):
    impulse = np.zeros(samples)
    impulse[0] = 1.0
    return signal.lfilter(NTF_NUMERATOR, NTF_DENOMINATOR, impulse)


def ntf_response(loop, samples):
    h = np.zeros(samples)
    for n in range(samples):
        past = np.dot(loop[1:n + 1], h[n - 1::-1]) if n else 0.0
        h[n] = ((1.0 if n == 0 else 0.0) - past) / (1 + loop[0])
    return h


def ideal_weights(samples=64):
    """Closed-loop fit of the ideal loop's weights to the target NTF, and its error in % of the NTF's peak."""
    basis = ideal_responses(samples)
    target = target_response(samples)
    columns = np.column_stack([np.convolve(row, target)[:samples] for row in basis])
    rhs = -target.copy()
    rhs[0] += 1.0
    if np.linalg.matrix_rank(columns[1:]) < basis.shape[0]:
        raise model.ModelError("the ideal loop's basis responses are linearly dependent")
    weights, *_ = linalg.lstsq(columns[1:], rhs[1:])
    fitted = ntf_response(weights @ basis, samples)
    error_pct = float(np.max(np.abs(fitted - target)) / np.max(np.abs(target)) * 100)
    return dict(zip(WEIGHTS, weights)), error_pct


def ideal_parameters(weights=None, best_code=bench.RESET_CODE, step_pct=0.75, zeta=(0.0, 0.0)):
    """Model parameters of the ideal loop in volts.

    Resonator i's output is -IDEAL_VOLTS_i times its loop value, and the
    input reaches resonator 1 with full scale FULL_SCALE_V. Both resonators
    sit exactly at fs/4 on best_code, and each code above it lowers their
    natural frequency by step_pct, as added trim capacitance does.
    """
    if weights is None:
        weights, _ = ideal_weights()
    k2 = weights["k1k2"] / weights["k1"]
    parameters = {
        "res1_gain": IDEAL_VOLTS_1 / FULL_SCALE_V, "res1_zero": 1.0, "res1_clip_v": IDEAL_CLIP_V,
        "res2_gain": IDEAL_VOLTS_2 / IDEAL_VOLTS_1, "res2_zero": 1.0, "res2_clip_v": IDEAL_CLIP_V,
        "k0": weights["k0"] / IDEAL_VOLTS_1, "k1": weights["k1"] / IDEAL_VOLTS_2,
        "f1_delay_ns": 0.0, "f2_delay_ns": 0.0,
        "zeta_osc": -0.03, "osc_limit_v": model.OSC_LIMIT_V, "osc_shift": 0.0,
        "comp_offset_v": 0.0, "comp_noise_v": 0.0, "input_noise_vrthz": 0.0,
    }
    for tap, weight in enumerate(F_TAPS):
        parameters[f"f1_tap{tap}_v"] = -FULL_SCALE_V * weight
        parameters[f"f2_tap{tap}_v"] = -IDEAL_VOLTS_1 * k2 * weight
        parameters[f"fc_tap{tap}_v"] = -weights[f"fc{tap}"]
    for code in range(bench.CODES):
        for resonator in (1, 2):
            parameters[f"res{resonator}_f0_{code:02d}"] = bench.NOTCH * (1 - step_pct / 100 * (code - best_code))
            parameters[f"res{resonator}_zeta_{code:02d}"] = zeta[resonator - 1]
    return parameters
