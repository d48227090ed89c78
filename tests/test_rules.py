import json
import os
import shutil
from pathlib import Path

import pytest

from aglay import rules
from aglay.rules import RuleError

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_DECK = KIT_ROOT / rules.DECK_SUBDIR
OFFGRID = "geometry/3_1_offgrid.drc"

TEMPLATE_RULES = (
    "NW.c NW.d pSD.c pSD.i pSD.j Cnt.a Cnt.f Gat.c Gat.a M1.a M1.b M1.d "
    "V1.a V1.c V1.c1 Act.b LU.a LU.b Cnt.e"
).split()


@pytest.fixture
def deck(tmp_path):
    copy = tmp_path / "rule_decks"
    (copy / "beol").mkdir(parents=True)
    (copy / "geometry").mkdir()
    for name in (rules.JSON_NAME, rules.EXTRA_NAME, "beol/5_16_metal1.drc", OFFGRID):
        shutil.copy(KIT_DECK / name, copy / name)
    return copy


def edit_json(deck, **changes):
    path = deck / rules.JSON_NAME
    data = json.loads(path.read_text(encoding="utf-8"))
    data["drc_rules"].update(changes)
    path.write_text(json.dumps(data), encoding="utf-8")


def edit_grid(deck, statement):
    path = deck / OFFGRID
    text = path.read_text(encoding="utf-8")
    assert "    GRID = 5.nm\n" in text
    path.write_text(text.replace("    GRID = 5.nm\n", f"    {statement}\n"), encoding="utf-8")


# acceptance routes

def test_main_rule(deck):
    table = rules.load(deck)
    assert table["M1.b"] == 0.18
    assert table["M1_b"] == 0.18
    assert table.how("M1.b") == "main"


def test_extra_rule(deck):
    table = rules.load(deck)
    assert table["NW.d"] == 0.31
    assert table.how("NW_d") == "extra"


def test_extra_rule_with_area_unit(deck):
    assert rules.load(deck)["M1.d"] == 0.09


# drawing grid

def test_grid(deck):
    table = rules.load(deck)
    assert table.grid == 0.005
    assert table.how("grid") == "main"


@pytest.mark.parametrize("statement", ["GRID = 10.nm", "GRID = 0.01.um"])
def test_grid_of_ten_nm(deck, statement):
    edit_json(deck, grid=0.01)
    edit_grid(deck, statement)
    assert rules.load(deck).grid == 0.01


def test_grid_statement_missing(deck):
    (deck / OFFGRID).unlink()
    with pytest.raises(RuleError, match="no GRID statement"):
        rules.load(deck).grid


def test_grid_statement_commented_out(deck):
    edit_grid(deck, "# GRID = 5.nm")
    with pytest.raises(RuleError, match="no GRID statement"):
        rules.load(deck).grid


def test_grid_statement_disagrees_with_json(deck):
    edit_grid(deck, "GRID = 10.nm")
    with pytest.raises(RuleError, match=r"grid is 0\.005 um in .* but 0\.01 um in geometry/3_1_offgrid\.drc"):
        rules.load(deck).grid


def test_grid_statements_disagree(deck):
    extra = deck / "geometry" / "extra.drc"
    extra.write_text("GRID = 10.nm\n", encoding="utf-8")
    with pytest.raises(RuleError, match="extra.drc"):
        rules.load(deck).grid


def test_grid_missing_from_json(deck):
    path = deck / rules.JSON_NAME
    data = json.loads(path.read_text(encoding="utf-8"))
    del data["drc_rules"]["grid"]
    path.write_text(json.dumps(data), encoding="utf-8")
    with pytest.raises(RuleError, match="grid"):
        rules.load(deck).grid


# rejections

def test_unused_key(deck):
    edit_json(deck, Foo_z=1.0)
    with pytest.raises(RuleError, match="Foo_z"):
        rules.load(deck)["Foo_z"]


def test_key_missing_from_json(deck):
    with pytest.raises(RuleError, match="NW_q"):
        rules.load(deck)["NW.q"]


def test_main_key_not_in_copied_files(deck):
    with pytest.raises(RuleError, match="V1_a"):
        rules.load(deck)["V1.a"]


def test_json_differs_from_extra_text(deck):
    edit_json(deck, NW_d=0.32)
    table = rules.load(deck)
    with pytest.raises(RuleError, match=r"NW\.d\b.*0\.32"):
        table["NW.d"]
    assert table["NW.d1"] == 0.62


def test_garbled_json_value(deck):
    edit_json(deck, M1_b="abc")
    with pytest.raises(RuleError, match="M1_b"):
        rules.load(deck)["M1.b"]


def test_garbled_extra_text(deck):
    path = deck / rules.EXTRA_NAME
    text = path.read_text(encoding="utf-8")
    original = '"Min. NWell width = 0.62"'
    assert original in text
    path.write_text(text.replace(original, '"Min. NWell width = x.y"'), encoding="utf-8")
    with pytest.raises(RuleError, match=r"NW\.a"):
        rules.load(deck)["NW.a"]


@pytest.mark.parametrize("name", [rules.JSON_NAME, rules.EXTRA_NAME])
def test_missing_file(deck, name):
    (deck / name).unlink()
    with pytest.raises(RuleError, match=name):
        rules.load(deck)


def test_missing_deck(tmp_path):
    with pytest.raises(RuleError, match="nowhere"):
        rules.load(tmp_path / "nowhere")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.load()


# report

def test_write_json(deck, tmp_path):
    table = rules.load(deck)
    table["M1.b"]
    table["NW.d"]
    table.grid
    written = json.loads(table.write_json(tmp_path / "build" / "rules.json").read_text())
    assert written["rules"] == {
        "M1_b": {"value": 0.18, "how": "main"},
        "NW_d": {"value": 0.31, "how": "extra"},
        "grid": {"value": 0.005, "how": "main"},
    }


def test_accepted_skips_failing_keys(deck):
    edit_json(deck, NW_d=0.32, Foo_z=1.0)
    accepted = rules.load(deck).accepted()
    assert "M1_b" in accepted and "NW_e" in accepted
    assert "NW_d" not in accepted and "Foo_z" not in accepted


# installed kit

def test_template_rules_from_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    table = rules.load()
    for name in TEMPLATE_RULES:
        assert 0 < table[name] <= 20.0, name
        assert table.how(name) in ("main", "extra")
    assert table["M1.b"] == 0.18
    assert table["NW.d"] == 0.31
    assert table["LU.a"] == 20.0
    assert table.grid == 0.005


# rules stated only in the extra file

def test_metal2_enclosure_from_extra_text(deck):
    table = rules.load(deck)
    assert (table["M2.c"], table["M2.c1"], table["M2.d"]) == (0.005, 0.05, 0.144)
    assert table.how("M2.c") == "extra text"


def test_metal2_enclosure_disagrees_with_generic(deck):
    edit_json(deck, Mn_c=0.01)
    with pytest.raises(RuleError, match=r"M2_c.*Mn_c"):
        rules.load(deck)["M2.c"]


def test_metal2_area_garbled(deck):
    path = deck / rules.EXTRA_NAME
    text = path.read_text(encoding="utf-8")
    original = '"Min. Metal2 area (µm²) = 0.144"'
    assert original in text
    path.write_text(text.replace(original, '"Min. Metal2 area (µm²) = ?"'), encoding="utf-8")
    with pytest.raises(RuleError, match=r"M2\.d"):
        rules.load(deck)["M2.d"]
