import pytest

from aglay import rules, template


@pytest.fixture(scope="session")
def table():
    return rules.load()


@pytest.fixture(scope="session")
def shape():
    return template.load()
