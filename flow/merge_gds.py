# Merged GDS of a routed block: the routed DEF (wires, vias, pins, power grid) with every
# placed cell replaced by its real layout, kit cells from the kit's GDS and knurl cells from
# their generated GDS.  This is the layout the block sign-off (DRC, LVS) checks.
# usage: $PYTHON_EXE flow/merge_gds.py DEF TOP OUT.gds LEF... -- GDS...
# LEF/DEF layer mapping: the sky130hd KLayout technology of OpenROAD-flow-scripts.
#
# Guards (each one a way the merged layout would silently check less than the block):
#  - every cell the DEF places must come out of some GDS non-empty (an empty cell is clean
#    in DRC and a missing cell is an open in LVS only if someone notices);
#  - no cell name may be defined by two GDS files: KLayout merges same-named cells on read,
#    so a second definition would be drawn on top of the first;
#  - nothing but the DEF's placed cells and vias may end up under the top cell.
import os
import sys
import klayout.db as db

argv = sys.argv[1:]
if "--" not in argv or len(argv) < 6:
    sys.exit("usage: merge_gds.py DEF TOP OUT.gds LEF... -- GDS...")
sep = argv.index("--")
in_def, top, out = argv[0], argv[1], argv[2]
lefs, gdss = argv[3:sep], argv[sep + 1:]

tech = db.Technology()
tech.load(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyt"))
opt = tech.load_layout_options
opt.lefdef_config.lef_files = [os.path.abspath(f) for f in lefs]
opt.lefdef_config.read_lef_with_def = False

ly = db.Layout()
ly.read(in_def, opt)
topc = ly.cell(top)
if topc is None:
    sys.exit(f"merge_gds: DEF {in_def} has no cell {top}")
# The DEF's cells are LEF abstracts: empty them, keep the via cells (VIA_*).
macros = set()
for c in ly.each_cell():
    if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_"):
        macros.add(c.name)
        c.clear()

owner = {}
for g in gdss:
    probe = db.Layout()
    probe.read(g)
    for c in probe.each_cell():
        if c.name in owner:
            sys.exit(f"merge_gds: cell {c.name} defined in both {owner[c.name]} and {g}")
        owner[c.name] = g
    ly.read(g)

merged = db.Layout()
merged.dbu = ly.dbu
mtop = merged.create_cell(top)
mtop.copy_tree(topc)
errors = 0
placed = set()
for c in merged.each_cell():
    if c.name == top:
        continue
    if c.is_empty():
        print(f"merge_gds: ERROR cell {c.name} has no layout in any GDS")
        errors += 1
    if c.name in macros:
        placed.add(c.name)
missing = sorted(n for n in placed if n not in owner)
if missing:
    print(f"merge_gds: ERROR cells without a GDS: {' '.join(missing)}")
    errors += 1
if errors:
    sys.exit(1)
merged.write(out)
print(f"merge_gds: {out}: {len(placed)} cell masters from "
      f"{len(set(owner[n] for n in placed))} GDS files, "
      + ", ".join(f"{n}<-{os.path.basename(owner[n])}" for n in sorted(placed) if not n.startswith("sky130_fd_sc_hd__")))
