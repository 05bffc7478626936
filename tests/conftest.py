import os
from pathlib import Path

import pytest

from epsilon_sheet import manifest
from epsilon_sheet.kit import Kit

BUILD = Path(os.environ.get("EP_BUILD") or manifest.ROOT / "build")


@pytest.fixture(scope="session")
def built():
    """Opens a file of the last build only if the build recorded it from the tree as it is now."""
    def open_built(relative):
        return manifest.verified(BUILD, relative)
    return open_built


@pytest.fixture(scope="session")
def kit(tmp_path_factory):
    """One kit for the session, so that the tt Liberty is parsed once. A test that runs a command on a build of
    its own copies the header cache into it."""
    return Kit(header_cache=tmp_path_factory.mktemp("kit"))
