import pytest

from epsilon_sheet import pending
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
