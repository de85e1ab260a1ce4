import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def kit():
    from lewtile.kit import Kit

    return Kit()


@pytest.fixture
def layout(kit):
    from lewtile.kit import new_layout

    return new_layout(kit)


@pytest.fixture
def builder(kit, layout):
    from lewtile.registry import Builder

    return Builder(kit, layout)
