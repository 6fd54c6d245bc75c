# An SG13_dev nmos beside a ptap1, near (cell near) and far (cell far); run in klayout -zz with -rd output=PATH
import klayout.db as db

# ptap1 left edge from the nmos Activ's left edge (um), one per top cell
PLACES = {"near": 19.0, "far": 21.0}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# IHP's PCells are built one at a time
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.5u", "ng": "1"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "3u"})

for name, offset in PLACES.items():
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(offset, -0.5)))

layout.write(output)  # noqa: F821 (set by -rd)
