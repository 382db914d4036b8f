#!/usr/bin/env python3
"""Test inputs for the originality check (written by the project, not taken from the kit).

usage: make_cases.py OUTDIR
Writes two double-height (5.44 um) cells, 7.36 um wide, each in its own GDS:
  knurl_case_original       drawn here: rails, diffusion, poly and met1 in a layout of our
                            own (a stand-in for a synthesised cell) -> must pass
  knurl_case_mirrored_copy  lower row the same as above; upper row the kit's fa_1 placed
                            mirrored (MX) as a double-height cell's upper row would hold
                            it -> must be flagged as a copy, found in row 1
  knurl_case_double_height  the kit's fa_1 in the lower row and fa_1 MX in the upper row:
                            a DRC-clean double-height cell (VGND, VPWR, VGND) that tests
                            the double-height arrangements (taps stacked per row, array
                            rows stacked VGND to VGND) of the DRC checks
"""
import os, sys
import klayout.db as db

out = sys.argv[1]
os.makedirs(out, exist_ok=True)
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                   "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
W, ROW = 7.36, 2.72
L = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20), "li1": (67, 20), "bnd": (236, 0)}


def box(cell, lay, name, x0, y0, x1, y1):
    cell.shapes(lay.layer(*L[name])).insert(db.DBox(x0, y0, x1, y1))


def own_row(cell, lay, y, flip):
    """One row of our own drawing; FLIP mirrors it so VGND stays on the outer rail."""
    def Y(a, b):
        return (y + ROW - b, y + ROW - a) if flip else (y + a, y + b)
    # nmos strip split in three, pmos strip split in two, at our own positions
    for x0, x1 in ((0.27, 2.05), (2.53, 4.61), (5.09, 7.09)):
        box(cell, lay, "diff", x0, *Y(0.33, 0.97)[:1], x1, Y(0.33, 0.97)[1])
    for x0, x1 in ((0.27, 3.49), (3.97, 7.09)):
        box(cell, lay, "diff", x0, Y(1.58, 2.42)[0], x1, Y(1.58, 2.42)[1])
    # gates on a 0.69 um pitch, staggered against the site grid
    x = 0.62
    while x + 0.15 < W - 0.3:
        box(cell, lay, "poly", x, Y(0.2, 2.55)[0], x + 0.15, Y(0.2, 2.55)[1])
        x += 0.69
    # two met1 straps between the rails
    box(cell, lay, "met1", 0.5, Y(1.13, 1.37)[0], 4.2, Y(1.13, 1.37)[1])
    box(cell, lay, "met1", 4.6, Y(1.21, 1.45)[0], 6.9, Y(1.21, 1.45)[1])


def rails(cell, lay):
    for yc in (0.0, ROW, 2 * ROW):
        box(cell, lay, "met1", 0, yc - 0.24, W, yc + 0.24)
    box(cell, lay, "bnd", 0, 0, W, 2 * ROW)


lay = db.Layout(); lay.dbu = 0.001
c = lay.create_cell("knurl_case_original")
rails(c, lay); own_row(c, lay, 0, False); own_row(c, lay, ROW, True)
lay.write(os.path.join(out, "knurl_case_original.gds"))

k = db.Layout(); k.read(kit)
lay = db.Layout(); lay.dbu = 0.001
c = lay.create_cell("knurl_case_mirrored_copy")
rails(c, lay); own_row(c, lay, 0, False)
fa = lay.create_cell("fa_copy"); fa.copy_tree(k.cell("sky130_fd_sc_hd__fa_1"))
c.insert(db.CellInstArray(fa.cell_index(), db.Trans(db.Trans.M0, 0, int(2 * ROW * 1000))))
c.flatten(True)
lay.write(os.path.join(out, "knurl_case_mirrored_copy.gds"))

lay = db.Layout(); lay.dbu = 0.001
c = lay.create_cell("knurl_case_double_height")
fa = lay.create_cell("fa_copy"); fa.copy_tree(k.cell("sky130_fd_sc_hd__fa_1"))
c.insert(db.CellInstArray(fa.cell_index(), db.Trans(0, 0)))
c.insert(db.CellInstArray(fa.cell_index(), db.Trans(db.Trans.M0, 0, int(2 * ROW * 1000))))
c.flatten(True)
c.shapes(lay.layer(*L["bnd"])).clear()
box(c, lay, "bnd", 0, 0, W, 2 * ROW)
lay.write(os.path.join(out, "knurl_case_double_height.gds"))
print(f"wrote the knurl_case_*.gds files in {out}")
