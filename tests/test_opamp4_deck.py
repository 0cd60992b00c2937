# Resonator 2 op-amp deck against the top level

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def f2_scale(path):
    scales = re.findall(r"^xfdac2\s.*\bbunif_fdac7\s+scale=(\S+)\s*$", (ROOT / path).read_text(), re.MULTILINE)
    assert len(scales) == 1, f"{path}: expected one F2 DAC instance"
    return float(scales[0])


def test_f2_scale_matches_top_level():
    assert f2_scale("benches/opamp4.sp") == f2_scale("spice/bunif4_mod.spice")
