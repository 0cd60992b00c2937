# Tests of the transient progress report

import shutil

import pytest

from bunif import spice

DECK = """* progress test
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
tran 1n {stop}
meas tran peak max v(b)
.endc
.end
"""


@pytest.fixture(autouse=True)
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_progress_counts_cycles(tmp_path, capsys):
    log = spice.run(DECK.format(stop="600u"), "rc", tmp_path, progress=(1e-6, 600))
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("rc: cycle")]
    assert printed, "no progress printed"
    counts = [int(line.split()[2]) for line in printed]
    assert counts == sorted(counts) and all(0 < count <= 600 for count in counts)
    assert "Reference value" not in log
    assert "peak" in log


def test_progress_run_still_fails_on_an_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.format(stop="10u").replace("r1 a b 1k", "x1 a b nosuchcell"), "bad", tmp_path,
                  progress=(1e-6, 10))
