"""Shared test set-up"""

from pathlib import Path

import pytest

from wiscell.pending import listed_miss, read_rows

ROOT = Path(__file__).resolve().parent.parent


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(key): a case that fails while the misses: row key of signoff/pending "
                                       "lists it")


def pytest_collection_modifyitems(config, items):
    """A case marked miss is expected to fail while its misses: row stands, and fails the run once it passes,
    so that the row goes; with no row it runs as any other case."""
    rows = read_rows(ROOT / "signoff/pending")
    for item in items:
        for mark in item.iter_markers("miss"):
            reason = listed_miss(mark.args[0], rows)
            if reason is not None:
                item.add_marker(pytest.mark.xfail(reason=f"{mark.args[0]}: {reason}", strict=True))


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT
