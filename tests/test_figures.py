# Simulator figure line tests

import pytest

from hydrotrim import figures
from hydrotrim.measure import MeasurementError

LOG = """logic_tb: 98 conversions, 22 ignored clk falls, 23 resets, 6077 checks
errors = 3
benches/logic_tb.sv:257: $finish called at 122622362998 (1fs)
"""


def test_count_reads_the_figure():
    assert figures.count(LOG, "errors") == 3
    assert figures.count("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert figures.count("unknown_outputs = 30\nerrors = 0\n", "unknown_outputs") == 30


def test_count_ignores_other_names():
    assert figures.count("errors_seen = 5\nerrors = 2\n", "errors") == 2


@pytest.mark.parametrize("text", [
    "",
    "logic_tb: 98 conversions\n",
    "errors = 0\nerrors = 0\n",
    "errors = -1\n",
    "errors = 2.5\n",
    "errors = x\n",
    "errors =\n",
])
def test_count_refuses_missing_repeated_or_garbled_figures(text):
    with pytest.raises(MeasurementError):
        figures.count(text, "errors")
