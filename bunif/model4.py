# Bunif4 real-number model: parameters from block simulations, and runs in Icarus

from . import bench, fit4, model

SOURCES = ("model/bunif4_model.sv", "rtl/bunif_cal.sv", "tb/bunif4_model_tb.sv")
TAPS = 7
SCALARS = ("res1_gain", "res1_zero", "res1_clip_v", "res2_gain", "res2_zero", "res2_clip_v", "k0", "k1",
           "f1_delay_ns", "f2_delay_ns", "zeta_osc", "osc_limit_v", "osc_shift", "comp_offset_v", "comp_noise_v",
           "input_noise_vrthz")
FULL_SCALE_V = 2 * bench.FULL_SCALE    # differential input amplitude at 0 dBFS

# Volts of each resonator's differential output per loop unit (x1 and x2 of
# the fitter's conventions) in the ideal parameters, so that both peak near
# 0.5 V at -6 dBFS, as the swing budget has it.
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


def ideal_weights():
    """The ideal loop's ten weights from the fourth-order fitter, by name, and the fit's NTF error in %."""
    result = fit4.fit_weights(fit4.ideal_responses(64))
    return dict(zip(fit4.NAMES, result.weights)), result.error_pct


def ideal_parameters(weights=None, best_code=bench.RESET_CODE, step_pct=0.75, zeta=(0.0, 0.0)):
    """Model parameters of the ideal loop in volts.

    Resonator i's output is IDEAL_VOLTS_i times its loop value, and the
    input reaches resonator 1 with full scale FULL_SCALE_V. The fitter's
    resonators are -w (s + w) / (s^2 + w^2) and the model's are gain times
    w (s + zero w) / (s^2 + w^2), so resonator 2's gain is negative. Both resonators
    sit exactly at fs/4 on best_code, and each code above it lowers their
    natural frequency by step_pct, as added trim capacitance does.
    """
    if weights is None:
        weights, _ = ideal_weights()
    k2 = weights["k12"] / weights["k1"]
    parameters = {
        "res1_gain": IDEAL_VOLTS_1 / FULL_SCALE_V, "res1_zero": 1.0, "res1_clip_v": IDEAL_CLIP_V,
        "res2_gain": -IDEAL_VOLTS_2 / IDEAL_VOLTS_1, "res2_zero": 1.0, "res2_clip_v": IDEAL_CLIP_V,
        "k0": -weights["k0"] / IDEAL_VOLTS_1, "k1": -weights["k1"] / IDEAL_VOLTS_2,
        "f1_delay_ns": 0.0, "f2_delay_ns": 0.0,
        "zeta_osc": -0.03, "osc_limit_v": model.OSC_LIMIT_V, "osc_shift": 0.0,
        "comp_offset_v": 0.0, "comp_noise_v": 0.0, "input_noise_vrthz": 0.0,
    }
    for tap, weight in enumerate(fit4.F_TAPS):
        parameters[f"f1_tap{tap}_v"] = -FULL_SCALE_V * weight
        parameters[f"f2_tap{tap}_v"] = IDEAL_VOLTS_1 * k2 * weight
        parameters[f"fc_tap{tap}_v"] = -weights[f"fc{tap}"]
    for code in range(bench.CODES):
        for resonator in (1, 2):
            parameters[f"res{resonator}_f0_{code:02d}"] = bench.NOTCH * (1 - step_pct / 100 * (code - best_code))
            parameters[f"res{resonator}_zeta_{code:02d}"] = zeta[resonator - 1]
    return parameters
