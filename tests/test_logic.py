"""Logic bench parsing tests"""

import numpy as np
import pytest

from benches import logic
from benches.logic import LogicError

GOOD_CASE = """\
compiling nothing, model chatter follows
bunif_model: read 79 parameters
PASS tt: code 13, error 0, best 13, cycles 5973
tb/bunif_cal_tb.sv:116: $finish called at 187266625000 (1fs)
"""

FAILED_CASE = """\
FAIL ss_hot: code more than one step from the best (code 31, error 0, best 3, cycles 6006)
tb/bunif_cal_tb.sv:116: $finish called at 187266625000 (1fs)
"""

GOOD_RESET = """\
starting the clock in reset
releasing reset
done after 5973 cycles, code 13, error 0
checks = 5465
unknown_outputs = 0
"""


def test_case_log_pass():
    print("reading a passing case log")
    passed, line = logic.parse_case_log(GOOD_CASE, "tt")
    assert passed
    assert line.startswith("PASS tt:")


def test_case_log_fail():
    print("reading a failing case log")
    passed, line = logic.parse_case_log(FAILED_CASE, "ss_hot")
    assert not passed
    assert "code 31" in line


@pytest.mark.parametrize("text", [
    "",
    "tb/bunif_cal_tb.sv:116: $finish called\n",
    "PASS tt: code 13\nFAIL tt: unknown output\n",
    "PASStt: code 13\n",
])
def test_case_log_garbled(text):
    print(f"refusing case log {text!r}")
    with pytest.raises(LogicError):
        logic.parse_case_log(text, "tt")


def test_case_log_other_case():
    print("refusing a result line that names another case")
    with pytest.raises(LogicError):
        logic.parse_case_log(GOOD_CASE, "ss_cold")


def test_reset_log():
    print("reading the reset test's counts")
    assert logic.parse_reset_log(GOOD_RESET) == (0, 5465)
    assert logic.parse_reset_log(GOOD_RESET.replace("unknown_outputs = 0", "unknown_outputs = 12")) == (12, 5465)


@pytest.mark.parametrize("text", [
    "",
    "checks = 5465\n",
    "checks = 5465\nunknown_outputs = \n",
    "checks = 0\nunknown_outputs = 0\n",
    "checks = 10\nunknown_outputs = 0\nunknown_outputs = 1\n",
])
def test_reset_log_garbled(text):
    print(f"refusing reset log {text!r}")
    with pytest.raises(LogicError):
        logic.parse_reset_log(text)


def test_best_code_both_sides():
    print("picking the code nearest the notch from above and from below")
    f0 = 9.0e6 - 60e3 * np.arange(32)
    assert logic.best_code(f0) == 17
    assert logic.best_code(f0 - 0.05e6) == 16
    assert logic.best_code(f0[::-1]) == 14
    assert logic.best_code(f0[::-1] - 0.05e6) == 15


def test_case_file(tmp_path):
    print("reading a case file and refusing broken ones")
    lines = ["# A case", "expect code", "model_seed 3"]
    lines += [f"f0_{code:02d} {9.0e6 - code * 60e3:.1f}" for code in range(32)]
    lines += ["k0 0.333333"]
    path = tmp_path / "case.txt"
    path.write_text("\n".join(lines) + "\n")
    parameters, settings, f0 = logic.read_case(path)
    assert settings == {"expect": "code", "model_seed": "3"}
    assert len(parameters) == 33 and parameters[-1] == "k0 0.333333"
    assert logic.best_code(f0) == 17

    broken_files = (lines[:-2], lines[:1] + lines[2:], lines + ["f0_03 8.0e6"], lines + ["k0"],
                    lines + ["zeta_osc nan"], lines + ["reset_cycle soon"])
    for broken in broken_files:
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(LogicError):
            logic.read_case(path)


def test_every_case_gives_every_model_parameter():
    from bunif import model
    from conftest import CASES
    for path in sorted((CASES / "logic").glob("*.txt")):
        parameters, _, _ = logic.read_case(path)
        given = {line.split()[0] for line in parameters}
        missing = set(model.names()) - given
        assert not missing, f"{path.name} lacks {sorted(missing)}"
