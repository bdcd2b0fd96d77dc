import pytest

from sevit import benches

NETLIST = benches.NETLIST


def test_corner_by_name_and_by_settings_agree(tmp_path):
    named = benches.run("hold", "sf", NETLIST, tmp_path / "named")
    given = benches.run("hold", {"process": "sf", "vdd": 1.08, "temp": -40}, NETLIST, tmp_path / "given")
    assert given["snm_mv"] == named["snm_mv"]


# A seed switches the kit's mismatch on, and the same seed gives the same cell
def test_seed_draws_a_repeatable_sample(tmp_path):
    nominal = benches.run("hold", "tt", NETLIST, tmp_path / "nominal")
    first = benches.run("hold", "tt", NETLIST, tmp_path / "first", seed=20001)
    again = benches.run("hold", "tt", NETLIST, tmp_path / "again", seed=20001)
    assert again["snm_low_mv"] == first["snm_low_mv"]
    assert max(abs(first[lobe] - nominal[lobe]) for lobe in ("snm_low_mv", "snm_high_mv")) > 1


def test_unknown_corner_fails():
    with pytest.raises(benches.BenchError, match="corner warm is not in sram8t.limits.toml"):
        benches.settings("warm")
