import re
from pathlib import Path

import pytest

from sevit import benches, cell, disturb, extraction, predictions
from sevit.layout import footer

pytest_plugins = ["sessions"]
ROOT = Path(__file__).resolve().parent.parent

# The plan's starting sizes. Tests that pin figures of the bench code, rather than of the sized
# cell, run on them so that a new sizing does not move their numbers.
START = cell.sizes(pu=(0.42, 0.25), pd=(0.42, 0.15), pg=(0.84, 0.15), ra=(0.42, 0.15), rd=(0.42, 0.15))


@pytest.fixture(scope="session")
def extracted():
    """cell8t and the footer as `make extracted` had signoff extract them, for reading only."""
    try:
        return extraction.made()
    except extraction.ExtractionError as error:
        pytest.fail(str(error), pytrace=False)


@pytest.fixture(scope="session")
def start_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("start") / "cell8t.spice"
    path.write_text(predictions.resized(Path(benches.NETLIST).read_text(), START))
    return path


def drawn_footer():
    """FOOT and PARK of the footer netlist that `make netlist` wrote, as the row takes them."""
    drawn = footer.sizes(benches.FOOTER)
    return disturb.footer_sizes(drawn["FOOT"], drawn["PARK"])


def replaced(text, prefixes, **values):
    """A netlist's text with W, L or nf replaced on the device lines that start with the prefixes."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(prefixes):
            for key, value in values.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            lines[index] = line
    return "\n".join(lines) + "\n"
