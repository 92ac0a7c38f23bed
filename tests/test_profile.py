# ------------------------------------------------------------------------------
# test_profile.py  ngspice run profile: deck edit and log reading
# ------------------------------------------------------------------------------
import pytest

from orplex import profile
from orplex.measure import MeasurementError

DECK = """* orplex test
vdd vdd 0 1.2
.tran 1p 1n
.control
run
wrdata out.txt v(vdd)
.endc
.end
"""

LOG = """No. of Data Rows : 648
Netlist loading time = 0.262407
Total analysis time (seconds) = 8.05056
Transient analysis time = 7.5
Accepted timepoints = 2130
Rejected timepoints = 509
"""


def test_rusage_goes_after_the_last_analysis_and_its_output():
    lines = profile.with_rusage(DECK).splitlines()
    assert lines.index("rusage all") == lines.index("wrdata out.txt v(vdd)") + 1
    assert lines.index(".endc") == lines.index("rusage all") + 1


def test_deck_without_control_or_analysis_fails():
    with pytest.raises(MeasurementError):
        profile.with_rusage(DECK.replace(".endc\n", ""))
    with pytest.raises(MeasurementError):
        profile.with_rusage(DECK.replace("run\n", ""))


def test_rusage_is_read():
    figures = profile.read_rusage(LOG)
    assert figures == {"load": 0.262407, "analysis": 8.05056, "transient": 7.5, "accepted": 2130.0,
                       "rejected": 509.0}


@pytest.mark.parametrize("text", ["", LOG.replace("Accepted timepoints = 2130\n", ""),
                                  LOG.replace("= 7.5", "= seven")])
def test_missing_or_garbled_rusage_fails(text):
    with pytest.raises(MeasurementError):
        profile.read_rusage(text)


def test_time_line_is_read():
    assert profile.read_time("ngspice noise\n8.41 0.11 8.53\n") == pytest.approx((8.52, 8.53))
    for text in ("", "8.41 0.11\n", "8.41 x 8.53\n"):
        with pytest.raises(MeasurementError):
            profile.read_time(text)
