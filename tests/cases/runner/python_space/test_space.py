# ==============================================================================
# test_space.py : a failing pytest case whose name holds a space
# ==============================================================================

import pytest


@pytest.mark.parametrize("words", ["two words"])
def test_space_fails(words):
    assert words == "one"
