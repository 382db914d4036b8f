#!/usr/bin/env python3
"""Originality check: is any sky130_fd_sc_hd cell reproduced in a cell's layout?

usage: originality.py CELL.gds CELL [--threshold T] [--kit KIT.gds]

Layers compared (kit numbers): diff 65/20, poly 66/20, met1 68/20.  met1 is compared
between the rails only (0.24 < y < 2.48 in a row), because every cell shares the rails.
The cell is cut into 2.72 um rows ("halves" of a double-height cell); odd rows are
mirrored (MX) so that every row has VGND below, as a kit cell does.  Every row is compared
with every kit cell of equal or smaller width (R0 and MY) at every 0.46 um offset.
Match = sum over layers of area(cell AND kit) / sum over layers of area(cell OR kit),
inside the kit cell's footprint (1.0 = identical, 0 = nothing in common).
Fails (exit 1, "copy of ...") when the best match is above the threshold.
"""
import argparse, os, sys, time
import klayout.db as db

ROW = 2.72
SITE = 0.46
RAIL = 0.24                      # half width of the met1 rails centred on y = 0 and 2.72
LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
BOUNDARY = [(236, 0), (235, 4), (81, 4)]   # prBoundary, then areaid.sc: the abutment box


def abutment_box(layout, cell):
    for ln, dt in BOUNDARY:
        li = layout.find_layer(ln, dt)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    raise SystemExit(f"originality: {cell.name} has no prBoundary or areaid.sc shape: abutment box unknown")


def row_layers(layout, cell, box):
    """Layer regions of one row window BOX (dbu), moved to the origin, rails cut from met1."""
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r = (r & db.Region(box)).moved(-box.left, -box.bottom)
        if name == "met1":
            rail = int(round(RAIL / layout.dbu))
            r = r & db.Region(db.Box(0, rail, box.width(), box.height() - rail))
        out[name] = r.merged()
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds"); ap.add_argument("cell")
    # Threshold 0.95, measured (2026-12-16) on kit cells against the kit without themselves:
    # distinct kit cells by the same hands reach 0.92-0.93 (nand2_1 ~ nor2_1 MY, a21oi_1 ~
    # nand3_1), sdfxtp_1 0.88, fa_1 0.66; a copied cell scores 1.00.  Only the kit's own
    # near-duplicates (buf_1 ~ clkbuf_1, 0.997) exceed it.  Above 0.95 is reproduction, not
    # the shared style of a row template.
    ap.add_argument("--threshold", type=float, default=0.95)
    ap.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                    os.environ.get("PDK", "sky130A"), "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    a = ap.parse_args()
    t0 = time.time()

    lay = db.Layout(); lay.read(a.gds)
    if not lay.has_cell(a.cell):
        raise SystemExit(f"originality: {a.gds} has no cell {a.cell}")
    cell = lay.cell(a.cell)
    dbu = lay.dbu
    bb = abutment_box(lay, cell)
    row, site = int(round(ROW / dbu)), int(round(SITE / dbu))
    nrows = round(bb.height() / row)
    if nrows < 1 or abs(nrows * row - bb.height()) > 1:
        raise SystemExit(f"originality: {a.cell} height {bb.height()*dbu:.3f} is not a multiple of {ROW}")
    halves = []
    for k in range(nrows):
        box = db.Box(bb.left, bb.bottom + k * row, bb.right, bb.bottom + (k + 1) * row)
        regs = row_layers(lay, cell, box)
        if k % 2:   # mirror odd rows about their middle so VGND is below
            regs = {n: r.transformed(db.Trans(db.Trans.M0, 0, row)) for n, r in regs.items()}
        halves.append(regs)

    # Kit cells, read once: per cell and orientation, the three layer regions.
    kit = db.Layout(); kit.read(a.kit)
    if abs(kit.dbu - dbu) > 1e-9:
        raise SystemExit("originality: database units differ from the kit's")
    kitcells = []
    for kc in kit.each_cell():
        if not kc.name.startswith("sky130_fd_sc_hd__"):
            continue
        try:
            kb = abutment_box(kit, kc)
        except SystemExit:
            continue
        if kb.height() != row:
            continue
        regs = row_layers(kit, kc, kb)
        area = sum(r.area() for r in regs.values())
        if area == 0:      # fill, tap-only cells: nothing to copy on these layers
            continue
        w = kb.width()
        mirr = {n: r.transformed(db.Trans(db.Trans.M90, w, 0)) for n, r in regs.items()}
        kitcells.append((kc.name, w, {"R0": regs, "MY": mirr}))
    t1 = time.time()

    best = (0.0, None)
    W = bb.width()
    ncmp = 0
    for hk, half in enumerate(halves):
        windows = {}
        for name, w, orients in kitcells:
            if w > W:
                continue
            for off in range(0, W - w + 1, site):
                key = (off, w)
                if key not in windows:
                    wbox = db.Region(db.Box(off, 0, off + w, row))
                    windows[key] = {n: (r & wbox).moved(-off, 0) for n, r in half.items()}
                win = windows[key]
                wa = {n: r.area() for n, r in win.items()}
                for oname, kr in orients.items():
                    ka = {n: r.area() for n, r in kr.items()}
                    # Upper bound of the match from areas alone: skip what cannot win.
                    ub = sum(min(wa[n], ka[n]) for n in LAYERS) / max(1, sum(max(wa[n], ka[n]) for n in LAYERS))
                    if ub <= best[0]:
                        continue
                    ncmp += 1
                    inter = sum((win[n] & kr[n]).area() for n in LAYERS)
                    union = sum(wa[n] + ka[n] for n in LAYERS) - inter
                    m = inter / union if union else 0.0
                    if m > best[0]:
                        best = (m, (name, hk, off * dbu, oname))
    t2 = time.time()
    m, where = best
    desc = "no kit cell overlaps" if where is None else \
        f"{where[0]} ({where[3]}) at x+{where[2]:.2f} in row {where[1]}"
    print(f"originality {a.cell}: best match {m:.3f} with {desc}; threshold {a.threshold:.2f}; "
          f"{len(halves)} row(s) x {len(kitcells)} kit cells, {ncmp} full comparisons; "
          f"kit {t1-t0:.1f} s, compare {t2-t1:.1f} s")
    if m > a.threshold:
        print(f"originality {a.cell}: copy of {where[0]} (match {m:.3f} > {a.threshold:.2f})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
