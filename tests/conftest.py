"""Shared test fixtures"""

import pytest


@pytest.fixture
def report(capsys):
    """Print a line even while pytest captures output."""
    def show(text):
        with capsys.disabled():
            print(text)
    return show
