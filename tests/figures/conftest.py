import os
from pathlib import Path

import pytest

from epsilon_sheet import pending
from epsilon_sheet.kit import Kit
from epsilon_sheet.manifest import ROOT


@pytest.fixture(scope="session")
def judge():
    """Passes a figure that meets its test, and turns a miss that signoff/pending lists with its value into an xfail."""
    listed = (ROOT / "signoff" / "pending").read_text()

    def verdict(key, missed, measured, message):
        try:
            found = pending.figure_verdict(listed, key, missed, measured)
        except pending.PendingError as error:
            pytest.fail(f"{error}. {message}")
        if found == "listed":
            pytest.xfail(f"{key} stands in signoff/pending. {message}")

    return verdict


@pytest.fixture(scope="session")
def kit():
    """The kit with the build's header cache, so that the tests do not parse the tt Liberty again."""
    return Kit(header_cache=Path(os.environ.get("EP_BUILD") or ROOT / "build") / "kit")
