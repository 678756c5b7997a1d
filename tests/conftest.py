"""Test configuration"""

import pytest

from leakmux import rules as rule_table
from leakmux.layout import draw


def pytest_configure(config):
    config.addinivalue_line(
        "markers",
        "miss(reason): a case that fails today; it is listed in signoff/pending and runs as an expected failure")


def pytest_collection_modifyitems(items):
    # Run each listed miss as a strict expected failure, so that one that starts to pass fails the run
    # until its mark and its pending row are removed.
    for item in items:
        marker = item.get_closest_marker("miss")
        if marker:
            item.add_marker(pytest.mark.xfail(reason=marker.args[0], strict=True))


@pytest.fixture(scope="session")
def rules():
    return rule_table.load()


@pytest.fixture(scope="session")
def geo(rules):
    return draw.geometry(rules)
