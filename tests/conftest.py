import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def case():
    def path(*parts):
        return os.path.join(CASES, *parts)

    return path
