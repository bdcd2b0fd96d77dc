from pathlib import Path

import pytest

from sevit import ngspice, snm

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASES = Path(__file__).resolve().parent / "cases"
LATCH = {"XPU1": "QBN", "XPD1": "QBN", "XPU2": "QN", "XPD2": "QN"}  # gate each latch device gets


def noise_latch(netlist, path):
    """Write cell8t_noise: cell8t with the gates of the cross-coupled pair on two extra ports."""
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "cell8t_noise"
            line = " ".join(words + ["QN", "QBN"])
        elif words and words[0].upper() in LATCH:
            words[2] = LATCH[words[0].upper()]
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hold_snm_against_noise_sources(tmp_path):
    ngspice.bench(ROOT / "benches/hold.sp", folder=tmp_path / "bench", netlists=[NETLIST])
    low, high = snm.lobes(snm.read_curve(tmp_path / "bench/forced_q.txt", "q"),
                          snm.read_curve(tmp_path / "bench/forced_qb.txt", "qb"))

    latch = noise_latch(NETLIST, tmp_path / "cell8t_noise.spice")
    closed = ngspice.bench(CASES / "hold_noise.sp", folder=tmp_path / "noise", netlists=[latch],
                           expect=["start_low", "start_high", "noise_low_mv", "noise_high_mv"])
    assert closed["start_low"] < 0.1 and closed["start_high"] > 1.1

    assert 1000 * low == pytest.approx(closed["noise_low_mv"], rel=0.05)
    assert 1000 * high == pytest.approx(closed["noise_high_mv"], rel=0.05)
