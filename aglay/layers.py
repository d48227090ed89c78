GDS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

DRAWN = ("Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal2", "pSD", "Via1", "NWell")


def open_cell(path, name):
    # the cell is None when the file lacks it
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def region(layout, cell, name):
    import klayout.db as db

    index = layout.find_layer(*GDS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
