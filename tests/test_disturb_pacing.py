import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sevit import benches, jobs

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/disturb.sp"
CORNER = "tt"
WORD = 1
READS = 1
FINE_STEP = "10p"
TOLERANCE_MV = 1.0


def shortened(step=None):
    """The bench on WORD for its first READS reads, at the tran step of the bench or at step."""
    text = DECK.read_text()
    edits = [(r"^set words = \(.*\)$", f"set words = ( {WORD} )"),
             (r"^let last = before \+ \d+ \* tcycle$", f"let last = before + {READS - 1} * tcycle"),
             (r"^let tstop = tfirst \+ \d+ \* tcycle - 0\.5e-9$", f"let tstop = tfirst + {READS} * tcycle - 0.5e-9"),
             (r"^( *)tran 100p \$tstop$", rf"\g<1>tran {step or '100p'} $tstop")]
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.M)
        assert count == 1, f"{DECK.name} has {count} lines matching {pattern!r}, where this test edits one"
    return text


def excursion_mv(text, folder, extracted):
    folder.mkdir()
    deck = folder / "disturb.sp"
    deck.write_text(text)
    figures = benches.run_deck(deck, CORNER, extracted["cell8t"], folder, [f"word{WORD}_mv"],
                               others=(extracted["footer"],))
    return figures[f"word{WORD}_mv"]


# STEP PACING
# At tt on the extracted row of 57a86bc, word 1 and its first read, the excursion read 25.42 mV as
# committed and 25.81 mV at a 10 ps step. With vpace and rpace taken out it read 23.91 mV at 100 ps
# and 25.66 mV at 10 ps. Two and three reads gave the same figures, since the first read dips QB the
# most. At ff the gap without pacing is wider (3.1 mV), but there the committed deck already reads
# 0.78 mV below a 10 ps step, and a 5 ps step reads another 0.39 mV higher. On the cell of 11316e8
# the first read at tt gave 28.91 mV as committed, 29.36 mV at 10 ps and 27.12 mV without pacing.
def test_paced_step_reads_the_excursion_of_a_fine_step(tmp_path, extracted):
    decks = {"paced": shortened(), "fine": shortened(FINE_STEP)}
    with ThreadPoolExecutor(max_workers=jobs.count(runs=len(decks))) as pool:
        runs = {name: pool.submit(excursion_mv, text, tmp_path / name, extracted) for name, text in decks.items()}
        found = {name: run.result() for name, run in runs.items()}
    assert abs(found["paced"] - found["fine"]) <= TOLERANCE_MV, (
        f"word {WORD} at {CORNER}, first {READS} read(s): {found['paced']:.2f} mV at the bench's 100 ps step"
        f" against {found['fine']:.2f} mV at a step of {FINE_STEP}; check the STEP PACING source of {DECK.name}")
