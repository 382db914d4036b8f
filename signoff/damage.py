#!/usr/bin/env python3
"""Make a damaged copy of a cell, as GDS, for the damage tests.

usage: damage.py KIND IN.gds CELL OUT.gds OUTCELL [PIN1 PIN2]

KIND
  none     an undamaged copy (through the same GDS path): every check must pass on it,
           which proves that the damage tests do not pass merely because a check fails always
  spacing  two li1 shapes brought to li.3 - 0.01 um (0.16 um): one shape is widened toward
           its nearest facing neighbour -> DRC (li.3)
  contact  the only licon of a poly gate node removed -> LVS
  cut      an inner node cut: an unlabelled li1 shape joining several contacts removed -> LVS,
           extracted simulation
  swap     the labels of two input pins (PIN1 PIN2) exchanged -> LVS, extracted simulation
The cell is flattened; OUTCELL is the damaged cell's name.  Prints what was changed, in um.
"""
import sys
import klayout.db as db

LI, LICON, POLY, DIFF = (67, 20), (66, 44), (66, 20), (65, 20)
TEXT_LAYERS = [(67, 5), (67, 16), (68, 5), (68, 16), (64, 5), (64, 59), (122, 16), (64, 16)]
LI_SPACE = 0.17          # li.3


def die(msg):
    print(f"damage: {msg}", file=sys.stderr)
    sys.exit(2)


def region(cell, lay, ld):
    li = lay.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def spacing(lay, cell):
    d = lay.dbu
    li = lay.layer(*LI)
    r = region(cell, lay, LI).merged()
    target = int(round((LI_SPACE - 0.01) / d))
    pairs = r.space_check(int(round(0.40 / d)), False, db.Metrics.Projection)
    cands = []
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        dist = ep.distance()
        if dist < int(round(LI_SPACE / d)):
            continue                       # already an error? leave it alone
        # Parallel facing edges only; grow the box from e1 toward e2 over their overlap.
        if e1.dx() == 0 and e2.dx() == 0:
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            if hi - lo < int(round(0.17 / d)):
                continue
            x1, x2 = e1.p1.x, e2.p1.x
            grow = dist - target
            box = db.Box(x1, lo, x1 + grow, hi) if x2 > x1 else db.Box(x1 - grow, lo, x1, hi)
        elif e1.dy() == 0 and e2.dy() == 0:
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            if hi - lo < int(round(0.17 / d)):
                continue
            y1, y2 = e1.p1.y, e2.p1.y
            grow = dist - target
            box = db.Box(lo, y1, hi, y1 + grow) if y2 > y1 else db.Box(lo, y1 - grow, hi, y1)
        else:
            continue
        # The new box must touch only the shape it widens (a short is a different damage).
        if r.interacting(db.Region(box.enlarged(1, 1))).count() != 1:
            continue
        cands.append((dist, box.left, box.bottom, box))
    if not cands:
        die("no pair of facing li1 edges found to bring together")
    cands.sort()
    box = cands[0][3]
    cell.shapes(li).insert(box)
    return f"li1 box {box.to_dtype(d)} added: gap {LI_SPACE - 0.01:.2f} um (< li.3 {LI_SPACE})"


def delete_shapes(cell, lay, ld, sel):
    """Delete shapes on layer LD whose polygon touches region SEL; return how many."""
    li = lay.find_layer(*ld)
    n = 0
    for s in list(cell.shapes(li).each()):
        if not (db.Region(s.polygon) & sel).is_empty():
            cell.shapes(li).erase(s); n += 1
    return n


def contact(lay, cell):
    d = lay.dbu
    poly = region(cell, lay, POLY).merged()
    diff = region(cell, lay, DIFF)
    licon = region(cell, lay, LICON)
    pcon = licon.interacting(poly).not_interacting(diff)      # poly contacts
    for p in poly.each():
        pr = db.Region(p)
        on = pcon.interacting(pr)
        if on.count() == 1:
            c = list(on.each())[0]
            n = delete_shapes(cell, lay, LICON, db.Region(c))
            return f"poly contact at {c.bbox().to_dtype(d)} removed ({n} shape): its gate node loses its only contact"
    die("no poly node with a single contact found")


def cut(lay, cell):
    d = lay.dbu
    li = region(cell, lay, LI).merged()
    licon = region(cell, lay, LICON)
    labelled = db.Region()
    for ld in TEXT_LAYERS:
        idx = lay.find_layer(*ld)
        if idx is None:
            continue
        for s in cell.shapes(idx).each():
            if s.is_text():
                labelled.insert(db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))
    best = None
    for p in li.each():
        pr = db.Region(p)
        if not pr.interacting(labelled).is_empty():
            continue                         # a pin or rail: not an inner node
        n = licon.interacting(pr).count()
        if n >= 2 and (best is None or n > best[0]):
            best = (n, p)
    if best is None:
        die("no unlabelled li1 shape joining two or more contacts found")
    n, p = best
    k = delete_shapes(cell, lay, LI, db.Region(p))
    return f"inner li1 node at {p.bbox().to_dtype(d)} removed ({k} shapes, joined {n} contacts)"


def swap(lay, cell, a, b):
    n = 0
    for ld in TEXT_LAYERS:
        idx = lay.find_layer(*ld)
        if idx is None:
            continue
        for s in list(cell.shapes(idx).each()):
            if s.is_text() and s.text.string in (a, b):
                t = s.text.dup()
                t.string = b if t.string == a else a
                s.text = t; n += 1
    if n == 0:
        die(f"no labels {a} or {b} found")
    return f"pin labels {a} and {b} exchanged ({n} texts)"


def main():
    if len(sys.argv) < 6:
        die(__doc__)
    kind, src, name, dst, newname = sys.argv[1:6]
    lay = db.Layout(); lay.read(src)
    if not lay.has_cell(name):
        die(f"{src} has no cell {name}")
    out = db.Layout(); out.dbu = lay.dbu
    cell = out.create_cell(newname)
    cell.copy_tree(lay.cell(name))
    cell.flatten(True)
    if kind == "none":
        what = "undamaged copy"
    elif kind == "spacing":
        what = spacing(out, cell)
    elif kind == "contact":
        what = contact(out, cell)
    elif kind == "cut":
        what = cut(out, cell)
    elif kind == "swap":
        if len(sys.argv) != 8:
            die("swap needs two pin names")
        what = swap(out, cell, sys.argv[6], sys.argv[7])
    else:
        die(f"unknown damage kind '{kind}'")
    out.write(dst)
    print(f"damage {kind}: {newname} from {name}: {what}")


if __name__ == "__main__":
    main()
