import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pilot.layout import build, cells  # noqa: E402


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for name in cells.GENERATORS:
        build.write(name, out)
    return out
