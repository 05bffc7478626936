import os
from pathlib import Path

import pytest

from epsilon_sheet import manifest

BUILD = Path(os.environ.get("EP_BUILD") or manifest.ROOT / "build")


@pytest.fixture(scope="session")
def built():
    """Opens a file of the last build only if the build recorded it from the tree as it is now."""
    def open_built(relative):
        return manifest.verified(BUILD, relative)
    return open_built
