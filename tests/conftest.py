"""What the tests share."""
from pathlib import Path

import pytest


def need(path, stage="merge"):
    """A file of the build: a test that needs it and does not find it fails, naming the stage."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path}: not found; this test needs the build (python -m calef {stage})",
                    pytrace=False)
    return path
