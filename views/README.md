# views: LEF abstract and Liberty from the synthesised layouts

| file | what |
|---|---|
| `lef/write_lef.tcl` | Magic batch: `lef write` of one cell after an extraction (pins from the layout's ports, OBS for other li1/met1, ANTENNAGATEAREA/ANTENNADIFFAREA); CLASS CORE, SITE knurl_dh, SYMMETRY X Y from cell properties |
| `lef/assemble_lef.tcl` | `lef/knurl.lef`: SITE knurl_dh (from tech/knurl_tech.tcl) and every MACRO, in name order |
| `lef/check_lef.py` | every signal pin's LEF shapes lie on the li1 of the layout net its label names (traced through mcon/met1), and cover an li1 track crossing with an mcon landing |
| `lef/move_pin.tcl` | damage for the check: one pin rectangle moved |
| `liberty/characterise.tcl` | one cell, one corner -> a Liberty cell group, from `cells/<c>/<c>.char.tcl` (function, kind) and the RC-extracted netlist |
| `liberty/spice.tcl` | corners (tt 1.8 V 25 C, ss 1.6 V 100 C), deck header, ngspice batch runs (one deck per table point, in parallel), `.meas` parsing |
| `liberty/models.tcl` | the corner's models cut to nfet_01v8 and pfet_01v8_hvt from the kit's combined library, under build/ |
| `liberty/comb.tcl` | combinational arcs: every sensitising side state, worst value per table point; leakage per state |
| `liberty/seq.tcl` | flip-flops: CLK->Q, clear/preset arcs, setup/hold/recovery/removal by bisection, min pulse widths, test_cell |
| `liberty/write.tcl` | Liberty text with fixed number formats (byte-identical regeneration) |
| `liberty/assemble.tcl` | one corner's file from the cell groups |
| `liberty/check_resim.tcl` | re-simulates the slowest arc (combinational, or a flop's CLK->Q) at the table's middle point in a fresh deck; within 10 % or fail |
| `liberty/halve_delays.tcl` | damage for the re-simulation check |

## Characterisation method
- In-house Tcl driver of ngspice 45 (LibreCell's characteriser is not available here; `charlib` was measured
  and does not read ngspice 45's `.meas` results, see ../shared/notes/toolchain.md).
- Tables 5 x 5: input slew 0.01, 0.05, 0.15, 0.5, 1.5 ns (20-80 %) x load 0.5, 3.4, 8.8, 23.1, 60.1 fF, a subset
  spanning the kit's 7 x 7 range; five points per axis halve the simulation count against 7 x 7.
- One deck per table point (or constraint point), run as parallel ngspice processes (`KNURL_CHAR_JOBS`, default
  `nproc`). The deck cut never depends on the machine, so the output does not either. The models are the kit's
  text for the two knurl devices only (`models.tcl`): 0.03 s of CPU to load instead of 15 s for the whole corner
  section, with the same `.meas` values to the last printed digit (measured on a knurl__sdff_1 CLK->Q deck).
- Cost, measured: one RC-extracted flop point (17 ns transient) is about 4.4 s of CPU; a flop at one corner is
  25 CLK->Q points plus 9 bisection steps over its 38 constraint points, about 25 CPU-minutes.
- Delays 50 %-50 %, transitions 20-80 % (slew_derate 1.0), as the kit's Liberty.
- Internal energy: charge from the instance's own VPWR source over the edge's window, minus C*V^2 for a rising
  output (the part that charges the load).
- Constraints: bisection (8 steps, 14 ps) on the data edge time; pass = Q crosses 50 % towards the expected value
  no later than 10 % beyond the crossing seen with ample margin, and ends there. Constraint tables are over the
  clock slew (0.01, 0.5, 1.5 ns), data slew 0.15 ns.
- An enable pin (DE: low keeps Q) has no state in which its hold on the rising edge, or its setup on the falling
  edge, makes Q move: there Q starts at the expected value and a point passes when Q ends there (as for removal).
