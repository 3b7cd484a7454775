import pytest

from knurl import build, rules as kit_rules


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()


@pytest.fixture(scope="session")
def latch(rules):
    return build.load_cell("cml_latch").build(rules).cell


@pytest.fixture(scope="session")
def latch_gds(rules, tmp_path_factory):
    return build.write_gds("cml_latch", tmp_path_factory.mktemp("gds"), rules)


@pytest.fixture(scope="session")
def flip_flop(rules):
    return build.load_cell("cml_dff").build(rules).cell
