"""Fixtures for the taffeta-ring tests."""

import re
import shutil
from pathlib import Path

import pytest

from run_signoff import ROOT


@pytest.fixture
def out_dir(request):
    """A private, empty run folder for this test, under build/tests/.

    Returned relative to the root, as signoff takes paths.
    """
    name = re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.name)
    rel = Path("build") / "tests" / name
    shutil.rmtree(ROOT / rel, ignore_errors=True)
    (ROOT / rel).parent.mkdir(parents=True, exist_ok=True)
    return rel
