"""Committed decks name no machine path"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# A path from the root: a slash at the start of a word or a quoted string, followed by a name
ABSOLUTE = re.compile(r"""(?:^|[\s"'=(])/[A-Za-z_.]""")


def absolute_paths(text: str) -> list:
    """Line numbers and lines of a deck that hold an absolute path."""
    return [(number, line) for number, line in enumerate(text.splitlines(), 1) if ABSOLUTE.search(line)]


def committed_decks() -> list:
    decks = sorted(ROOT.glob("benches/**/*.sp")) + sorted(ROOT.glob("tests/**/*.sp"))
    if not decks:
        pytest.fail("no deck found under benches/ or tests/")
    return decks


@pytest.mark.parametrize("line, found", [
    ('.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt', True),
    (".include /home/user/wiscell/build/spice/wiscell_bitcell.spice", True),
    ("wrdata /tmp/out.txt v(q)", True),
    ('.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt', False),
    (".include build/extracted/wiscell_array8x8.spice", False),
    ("vpreb pre_b 0 pulse(0 {vdd} {lead - edge/2} {edge})", False),
    ("let half = vdd / 2", False),
])
def test_absolute_path_finder(line, found):
    print(f"{line!r} {'holds' if found else 'holds no'} absolute path")
    assert bool(absolute_paths(f"title\n{line}\n.end\n")) is found


def test_no_committed_deck_names_a_machine_path():
    decks = committed_decks()
    print(f"{len(decks)} decks read")
    found = {str(deck.relative_to(ROOT)): absolute_paths(deck.read_text()) for deck in decks}
    found = {deck: lines for deck, lines in found.items() if lines}
    for deck, lines in found.items():
        for number, line in lines:
            print(f"{deck}:{number}: {line}")
    assert not found
