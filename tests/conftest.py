import pytest

from skbias import kit as kits
from skbias import template as templates


@pytest.fixture(scope="session")
def kit():
    return kits.load()


@pytest.fixture(scope="session")
def template(kit):
    return templates.load(kit)
