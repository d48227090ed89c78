import pytest

from aglay import table


def test_cell_table_reads():
    entries = table.read()
    assert entries["aglay_inv_1"]["outputs"] == {"Y": "!A"}


def test_missing_cell_table_fails(tmp_path):
    with pytest.raises(table.TableError, match="cannot read the cell table"):
        table.read(tmp_path / "none.toml")


def test_garbled_cell_table_fails(tmp_path):
    garbled = tmp_path / "library.toml"
    garbled.write_text("[aglay_inv_1\nkind = static\n")
    with pytest.raises(table.TableError, match="library.toml"):
        table.read(garbled)
