import klayout.db as db
import pytest

from aglay import build, cdl, place
from aglay.route import nm

INVERTER = """* {name}: Y = !A with one narrow device
.SUBCKT {name} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w={n}u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w={p}u l=0.13u ng=1 m=1
.ENDS
"""

OTHER = {"n": 0.64, "p": 0.42}


def inverter(tmp_path, table, shape, row, width):
    name = f"narrow_{row}"
    widths = {row: width, "np".replace(row, ""): OTHER[row]}
    path = tmp_path / f"{name}.cdl"
    path.write_text(INVERTER.format(name=name, **widths))
    gds = tmp_path / "gds" / f"{name}.gds"
    result = build.synthesise(cdl.read(path), ["A", "Y", "VDD", "VSS"], {"inputs": ["A"]}, tmp_path, table, shape, gds)
    return result, gds


def drawn(result, name):
    return db.Region(result.top.shapes(result.index[name])).merged()


@pytest.mark.parametrize("row", ["n", "p"])
def test_device_at_one_contact_width_gets_its_contact(tmp_path, table, shape, row):
    result, gds = inverter(tmp_path, table, shape, row, 0.30)
    assert gds.is_file()
    size, inset, endcap = (nm(table[rule]) for rule in ("Cnt.a", "Cnt.c", "M1.c1"))
    active, metal, contacts = drawn(result, "Activ"), drawn(result, "Metal1"), drawn(result, "Cont")
    narrow = [(column, y) for column, _, y in result.contact_spans if column.row == row]
    assert {column.net for column, _ in narrow} == {"Y", "VSS" if row == "n" else "VDD"}
    for column, y in narrow:
        x = nm(column.x)
        contact = db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        assert not contacts.interacting(db.Region(contact)).is_empty(), f"no contact on the {column.net} column"

        # Cnt.c inside the active on every side
        assert (db.Region(contact.enlarged(inset, inset)) - active).is_empty()

        # the end caps run along the strap and the sides stay flush with the contact
        assert (db.Region(contact.enlarged(endcap, 0)) - metal).is_empty()
        (terminal,) = [t.boxes for t in result.terminal_list
                       if t.kind == "contact" and t.net == column.net and t.boxes[0][0] < x < t.boxes[0][2]
                       and t.boxes[0][1] < y < t.boxes[0][3]]
        assert terminal == [(x - size // 2 - endcap, y - size // 2, x + size // 2 + endcap, y + size // 2)]


@pytest.mark.parametrize("row", ["n", "p"])
def test_device_one_grid_step_narrower_stops_the_build(tmp_path, table, shape, row):
    # the narrow finger sits at the channel edge of its band
    width = nm(0.30) - nm(table.grid)
    if row == "n":
        bottom, top = nm(shape.n_active[1]) - width, nm(shape.n_active[1])
    else:
        bottom, top = nm(shape.p_active[0]), nm(shape.p_active[0]) + width
    active = rf"\(y from {bottom / 1000:g} to {top / 1000:g} um\)"
    pattern = rf"the active under the (Y|VDD|VSS) column at x = [0-9.]+ covers no contact with Cnt.c {active}"
    with pytest.raises(place.PlaceError, match=pattern):
        inverter(tmp_path, table, shape, row, width / 1000)
    assert not (tmp_path / "gds" / f"narrow_{row}.gds").exists()


def beside_pad_track(shape, row):
    return shape.track_y(3 if row == "n" else shape.tracks - 3)


@pytest.mark.parametrize("width, along", [(0.30, False), (0.395, False), (0.40, True)])
@pytest.mark.parametrize("row", ["n", "p"])
def test_narrow_contact_keeps_the_contact_track(tmp_path, table, shape, row, width, along):
    # end caps along the column from 0.40 um, to the sides below
    result, _ = inverter(tmp_path, table, shape, row, width)
    size, endcap, wire, space = (nm(table[rule]) for rule in ("Cnt.a", "M1.c1", "M1.a", "M1.b"))
    track = nm(shape.track_y(2 if row == "n" else shape.tracks - 2))
    beside = nm(beside_pad_track(shape, row))
    narrow = [column for column, _, _ in result.contact_spans if column.row == row]
    assert len(narrow) == 2
    for column in narrow:
        x = nm(column.x)
        (box,) = [t.boxes[0] for t in result.terminal_list
                  if t.kind == "contact" and t.net == column.net and t.boxes[0][0] < x < t.boxes[0][2]
                  and (t.boxes[0][1] < nm(shape.pad_y)) == (row == "n")]
        if along:
            assert box == (x - size // 2, track - size // 2 - endcap, x + size // 2, track + size // 2 + endcap)
        else:
            assert box == (x - size // 2 - endcap, track - size // 2, x + size // 2 + endcap, track + size // 2)

        # a minimum wire on the track beside the pad track keeps M1.b from the contact
        if row == "n":
            assert box[3] + space <= beside - wire // 2
        else:
            assert box[1] - space >= beside + wire // 2
