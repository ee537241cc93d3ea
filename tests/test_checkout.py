import subprocess
from pathlib import Path

import pytest

from pilot import checkout

ROOT = Path(__file__).resolve().parent.parent


def test_head_of_the_repository():
    commit, dirty = checkout.head(ROOT)
    assert len(commit) == 7 and all(isinstance(path, str) for path in dirty)


def test_a_folder_outside_git_raises(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        checkout.head(tmp_path)
