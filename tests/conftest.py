import pytest

from aglay import rules, template


@pytest.fixture(scope="session")
def table():
    return rules.load()


@pytest.fixture(scope="session")
def shape():
    return template.load()


@pytest.fixture(scope="session")
def bands(shape):
    # the active band heights that aglay.build folds with
    return {"n": shape.n_active[1] - shape.n_active[0], "p": shape.p_active[1] - shape.p_active[0]}
