# ==============================================================================
# conftest.py : common fixtures of the Python tests
# ==============================================================================

import re
from pathlib import Path

import pytest

from analysis import inputs as stated
from analysis import network as net

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def inputs():
    return stated.load()


@pytest.fixture(scope="session")
def parts(inputs):
    return net.Parts(inputs)


@pytest.fixture
def folder(request):
    """A run folder of the test's own under build/test/python."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", request.node.name)
    path = ROOT / "build" / "test" / "python" / name
    path.mkdir(parents=True, exist_ok=True)
    return path
