# F DAC netlist and bench deck

import re

import pytest

from benches import modulator4
from conftest import ROOT

UNITS = (2, 5, 7, 8, 7, 5, 2)
SQUARE_OHMS = 253.9
END_OHMS = 140.0
INVERTER_OHMS_12U = 378.0


def f2_scale(path):
    scales = re.findall(r"^xfdac2\s.*\bbunif_fdac7\s+scale=(\S+)\s*$", (ROOT / path).read_text(), re.MULTILINE)
    assert len(scales) == 1, f"{path}: expected one F2 DAC instance"
    return float(scales[0])


def resistors(scale):
    """Ohms of every rppd in bunif_fdac7 at a scale, from w=0.5u lengths."""
    text = (ROOT / "spice" / "bunif_fdac7.spice").read_text()
    ohms = {}
    for name, length in re.findall(r"^(x\S+) \S+ \S+ vss rppd w=0\.5u l=(\S+) b=0", text, re.MULTILINE):
        expression = length.strip("{}").replace("*1u", "")
        microns = eval(expression.rstrip("u"), {"scale": scale})
        assert microns > 0, f"{name} has no length at scale {scale}"
        ohms[name] = microns / 0.5 * SQUARE_OHMS + END_OHMS
    return ohms


def inverter_ohms(tap):
    text = (ROOT / "spice" / "bunif_fdac7.spice").read_text()
    width = float(re.search(rf"^xmp{tap}h \S+ \S+ vrefp vrefp sg13_lv_pmos w=(\S+)u", text, re.MULTILINE).group(1))
    return INVERTER_OHMS_12U * 12 / width


def tap_parts(ohms, tap, side):
    """Upper and lower arm with their inverters, the lower arm's far end, and the string segments."""
    string_side = {"h": "p", "l": "n"} if tap % 2 == 0 else {"h": "n", "l": "p"}
    upper = sum(value for name, value in ohms.items() if name.startswith(f"xru{tap}{side}_")) + inverter_ohms(tap)
    if f"xrl{tap}{side}" in ohms:
        lower, far = ohms[f"xrl{tap}{side}"], "vcm"
    else:
        lower = sum(value for name, value in ohms.items() if name.startswith(f"xrx{tap}{side}_")) + inverter_ohms(tap)
        far = "rail"
    segments = [value for name, value in ohms.items() if name.startswith(f"xr{tap}{string_side[side]}_")]
    return upper, lower, far, segments


def level_share(upper, lower, far):
    """The tap's level over 0.35 V, with the lower arm on vcm or on the other side's rail."""
    if far == "vcm":
        return lower / (upper + lower)
    return (lower - upper) / (lower + upper)


def test_level_share_of_both_dividers():
    assert level_share(84e3, 16e3, "vcm") == pytest.approx(0.16)
    assert level_share(100e3, 138.1e3, "rail") == pytest.approx(0.16, rel=1e-3)
    assert level_share(138.1e3, 100e3, "rail") == pytest.approx(-0.16, rel=1e-3)


def test_deck_runs_f2_at_the_top_level_scale():
    assert f2_scale("benches/fdac7.sp") == f2_scale("spice/bunif4_mod.spice")
    params = re.findall(r"^\.param f2scale = (\S+)\s*$", (ROOT / "benches/fdac7.sp").read_text(), re.MULTILINE)
    assert [float(value) for value in params] == [f2_scale("spice/bunif4_mod.spice")]


@pytest.mark.parametrize("scale", [0.3, 1, 2.4944, 3])
def test_every_tap_keeps_its_resistance_and_level(scale):
    ohms = resistors(scale)
    for tap, units in enumerate(UNITS):
        for side in "hl":
            upper, lower, far, segments = tap_parts(ohms, tap, side)
            thevenin = upper * lower / (upper + lower)
            print(f"scale {scale} tap {tap}{side}: Ru {upper:.0f}, lower arm {lower:.0f} to {far}, "
                  f"string {sum(segments):.0f}")
            assert level_share(upper, lower, far) == pytest.approx(0.056 * scale / 0.35, rel=1e-3)
            assert thevenin + sum(segments) == pytest.approx(720e3 / units, rel=1e-3)
            if scale < 1:
                # only the fit's impulse runs go below scale 1, where taps 1 to 5 give Thevenin share to the string
                continue
            assert thevenin >= 0.1 * 720e3 / units
            assert all(70e3 <= value <= 105e3 for value in segments)


def test_modulator_bench_strings_match_the_netlist():
    ohms = resistors(1)
    for tap in range(7):
        _, _, _, segments = tap_parts(ohms, tap, "h")
        assert sum(segments) == pytest.approx(modulator4.F_STRING_OHMS[tap], rel=1e-3)


def test_resistors_fail_without_a_length(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bunif_fdac7.spice").write_text("xr0p_1 d0h xp vss rppd w=0.5u l={(100-140)/507.8*1u} b=0\n")
    monkeypatch.setattr(f"{__name__}.ROOT", tmp_path)
    with pytest.raises(AssertionError):
        resistors(1)


def test_upper_arms_below_scale_1_stay_at_scale_1():
    print("checking that the fit's run scale keeps the upper arms of scale 1")
    low, built = resistors(0.3), resistors(1)
    for tap in range(1, 6):
        for side in "hl":
            assert tap_parts(low, tap, side)[0] == pytest.approx(tap_parts(built, tap, side)[0], rel=1e-9)
