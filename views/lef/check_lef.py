#!/usr/bin/env python3
"""LEF abstract check: every signal pin of a LEF MACRO lies on its layout shape, and
every signal pin offers OpenROAD's pin access an li1 track crossing
(x = 0.23 + 0.46k, y = 0.17 + 0.34k) with room for an mcon (0.17 x 0.17) inside the pin.

usage: $PYTHON_EXE views/lef/check_lef.py LEF GDS CELL

The layout side is the GDS: the pin's shape is all li1 (67/20) of the net that the pin's
label names (li1 label 67/5 or 67/16; nets traced through mcon and met1).  Exits 1 and names the pin on any fault.
"""
import re
import sys

import klayout.db as db

LI1 = (67, 20)
LI1_LABELS = [(67, 5), (67, 16)]
MCON = 0.17
TRACK_X0, TRACK_DX, TRACK_Y0, TRACK_DY = 0.23, 0.46, 0.17, 0.34
SUPPLY = {"VPWR", "VGND", "VPB", "VNB"}


def read_lef(path, cell):
    """Return {pin: {layer: [(x1, y1, x2, y2), ...]}} and the SIZE of MACRO cell."""
    text = open(path).read()
    m = re.search(r"^MACRO %s\s*$(.*?)^END %s\s*$" % (re.escape(cell), re.escape(cell)), text, re.M | re.S)
    if not m:
        raise SystemExit("check_lef: %s has no MACRO %s" % (path, cell))
    body = m.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        name, pbody = pm.group(1), pm.group(2)
        layer = None
        shapes = pins.setdefault(name, {})
        for line in pbody.splitlines():
            lm = re.match(r"\s*LAYER\s+(\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)
            if rm:
                shapes.setdefault(layer, []).append(tuple(float(v) for v in rm.groups()))
    return pins, (float(size.group(1)), float(size.group(2))) if size else None


def main():
    lef, gds, cell = sys.argv[1:4]
    pins, size = read_lef(lef, cell)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit("check_lef: %s has no cell %s" % (gds, cell))
    dbu = layout.dbu
    # Connectivity li1 - mcon - met1 with the labels naming the nets: a pin's layout shape
    # is all li1 of its net (a kit pin may be several li1 pieces joined on met1).
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    li = l2n.make_layer(layout.layer(*LI1), "li1")
    mcon = l2n.make_layer(layout.layer(67, 44), "mcon")
    met1 = l2n.make_layer(layout.layer(68, 20), "met1")
    l2n.connect(li)
    l2n.connect(mcon)
    l2n.connect(met1)
    l2n.connect(li, mcon)
    l2n.connect(mcon, met1)
    for i, ln in enumerate(LI1_LABELS):
        lab = l2n.make_text_layer(layout.layer(*ln), "lilab%d" % i)
        l2n.connect(li, lab)
    for i, ln in enumerate([(68, 5), (68, 16)]):
        lab = l2n.make_text_layer(layout.layer(*ln), "m1lab%d" % i)
        l2n.connect(met1, lab)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    faults = []
    checked = 0
    for pin, layers in sorted(pins.items()):
        if pin in SUPPLY:
            continue
        checked += 1
        rects = layers.get("li1", [])
        if not rects:
            faults.append("pin %s: no li1 shape in the LEF" % pin)
            continue
        net = circuit.net_by_name(pin) if circuit else None
        if net is None:
            faults.append("pin %s: no net of that name (no label) in the layout" % pin)
            continue
        shape = l2n.shapes_of_net(net, li, True)
        lefreg = db.Region()
        for (x1, y1, x2, y2) in rects:
            lefreg.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        outside = lefreg - shape
        if not outside.is_empty():
            b = outside.bbox()
            faults.append("pin %s: LEF shape not on the layout pin shape, e.g. %.3f %.3f %.3f %.3f"
                          % (pin, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
            continue
        # an li1 track crossing with an mcon-sized landing inside the pin
        lefreg.merge()
        bb = lefreg.bbox()
        ok = None
        k = 0
        while TRACK_X0 + k * TRACK_DX <= bb.right * dbu + 1e-9:
            x = TRACK_X0 + k * TRACK_DX
            j = 0
            while TRACK_Y0 + j * TRACK_DY <= bb.top * dbu + 1e-9:
                y = TRACK_Y0 + j * TRACK_DY
                land = db.Region(db.Box(round((x - MCON / 2) / dbu), round((y - MCON / 2) / dbu),
                                        round((x + MCON / 2) / dbu), round((y + MCON / 2) / dbu)))
                if (land - lefreg).is_empty():
                    ok = (x, y)
                    break
                j += 1
            if ok:
                break
            k += 1
        if not ok:
            faults.append("pin %s: no li1 track crossing with an mcon landing inside the pin" % pin)
    for f in faults:
        print("FAIL %s: %s" % (cell, f))
    if checked == 0:
        print("FAIL %s: no signal pins in the LEF" % cell)
        return 1
    if faults:
        return 1
    print("PASS %s: %d signal pins on their layout shapes, each with a track-crossing landing" % (cell, checked))
    return 0


if __name__ == "__main__":
    sys.exit(main())
