from pathlib import Path

import pytest

from sevit import ngspice

CASES = Path(__file__).resolve().parent / "cases"


def test_mismatch_repeats_across_reset():
    currents = ngspice.bench(CASES / "reset_mismatch.sp", section="tt_mm", seed=7,
                             expect=["first_na", "after_reset_na", "nominal_na", "after_alterparam_na"])
    assert currents["after_reset_na"] == currents["first_na"]
    assert currents["after_alterparam_na"] == currents["first_na"]
    assert currents["first_na"] != pytest.approx(currents["nominal_na"], rel=0.05)
