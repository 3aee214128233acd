import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_nothing_under_build_is_tracked():
    if shutil.which("git") is None or not (ROOT / ".git").exists():
        pytest.fail("git or the repository is missing, so the check can't run")
    tracked = subprocess.run(["git", "ls-files", "build"], cwd=ROOT, capture_output=True, text=True,
                             check=True, timeout=60).stdout.split()
    assert tracked == []
