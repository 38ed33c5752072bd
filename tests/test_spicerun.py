# ----------------------------------------------------------------------------
# test_spicerun.py   Fault lines of ngspice logs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from spicerun import log_fault                        # noqa: E402

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xpll.xoutbuf.b1 and xpll.p1
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_singular_matrix_recovered_by_stepping_is_no_fault():
    assert log_fault(RECOVERED) is None


@pytest.mark.parametrize("text", [
    RECOVERED.replace("Note: Source stepping completed\n", "Warning: Source stepping failed\n"),
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n",
    RECOVERED + "doAnalyses: TRAN:  Timestep too small; time = 3.6e-08\n",
    "Warning: singular matrix:  check node a\nNote: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n",
    "Error: no such vector out\n",
    "tran simulation(s) aborted\n",
])
def test_unrecovered_or_other_faults_are_found(text):
    assert log_fault(text)
