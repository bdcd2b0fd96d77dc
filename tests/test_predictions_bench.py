import pytest

from sevit import predictions

# its module fixture simulates, so xdist keeps the module in one worker
pytestmark = [pytest.mark.xdist_group("predictions_bench"), pytest.mark.long]

CASES = predictions.cases()


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    simulated = predictions.simulate(CASES, tmp_path_factory.mktemp("predictions"))
    found = predictions.compare(CASES, simulated, predictions.predict(CASES))
    return {predictions.key(comparison.case): comparison for comparison in found}


@pytest.fixture(scope="module")
def rows():
    return predictions.listed()


# A prediction further than 20 % from its bench is a listed miss and passes. The case fails only
# when a miss has no row with both numbers, or a listed row no longer misses.
@pytest.mark.parametrize("case", CASES, ids=predictions.key)
def test_prediction_against_the_bench(compared, rows, case):
    name = predictions.key(case)
    problems = predictions.audit([compared[name]], {name: rows[name]} if name in rows else {})
    assert problems == []


# The rows of the disturb row model are held by test_disturb_predictions.py, and those of the
# wiring fit by test_size_footer.py.
def test_every_listed_prediction_is_tested(rows):
    tested = {predictions.key(case) for case in CASES}
    assert sorted(name for name in set(rows) - tested
                  if not name.startswith(("sevit:predict:row:", "sevit:predict:wiring:"))) == []
