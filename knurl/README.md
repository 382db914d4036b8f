# knurl/ — the synthesiser

```
bin/knurl cells/<cell>/<cell>.sch -o build/layout/<cell>     # xschem schematic (netlisted first)
bin/knurl foo.spice -o build/foo                              # or one .subckt of SPICE
```

Writes `<cell>.mag` (magscale 1 2, FIXED_BBOX = abutment box, no GDS_FILE properties), `<cell>.gds`
and `<cell>.metrics` (one line for reports/synth.md). Everything goes to a temporary folder that is
renamed at the end, so a refused input leaves earlier outputs untouched. Magic's own output goes to
`<out>/.knurl.log`; knurl prints one line per cell, or `knurl: error: ...` and exits 1.
`KNURL_DEBUG=1` adds a Tcl trace and, when routing fails, a map of the routing grid.

Rebuilds are byte-identical: the .mag timestamp and the GDS library/structure dates are fixed.

Pin directions come from the input's `*.PININFO` line (`*.PININFO A:I B:I SUM:O VPWR:B ...`, the CDL
convention; xschem writes it from ipin/opin/iopin symbols), never from the devices: a pass-transistor
input touches diffusion and is still an input.  They become the Magic port classes and so the LEF
DIRECTION; a .subckt without PININFO, a port without a direction, a name that is not a port, a supply
other than B, or an output that reaches only gates is refused.

## Stages (one file each, in the order they run; all numbers from tech/knurl_tech.tcl)

| file | stage |
|---|---|
| `main.tcl` | driver (inside Magic): run the stages, try candidate placements under each rule (pad rule and spread step, below), keep the narrowest with no more in-cell met1 than the first rule's, write, check, rename |
| `netlist.tcl` | read the .subckt and its `*.PININFO` pin directions; refuse unknown devices (name and line; below W = 0.42 only the kit's `special_nfet_01v8` / `special_pfet_01v8_hvt`, above it only `nfet_01v8` / `pfet_01v8_hvt`, as Magic extracts them), L other than 0.15, missing supply ports, a missing or incomplete PININFO, dangling nets, bodies not on VPB/VNB |
| `fold.tcl` | expand m/nf, fold legs wider than the row (N 0.655, P 1.00) into equal legs on the 0.005 grid; refuse legs below 0.36 (tech `dev.wmin`) or whose model is not the one Magic extracts at that W (tech `dev.wspecial`) |
| `template.tcl` | the double-height template: rows, tracks, diffusion edges, gate-pad height, derived from rules |
| `partition.tcl` | lower/upper half: diffusion clusters, exhaustive for <= 14 clusters, then leg-by-leg FM refinement from three starts; score = wider half, then nets crossing the middle rail |
| `order.tcl` | Euler trails per row (bounded enumeration), N/P gate alignment by LCS (one poly per column only when both gates are the same net; a second alignment lets the other row's gates fill a diffusion break), best few orders by width then net span |
| `place.tcl` | column positions: gates 2 columns apart (0.46 um) where their two poly pads are in tiers that pair (below), else >= 3 (0.69 um; 4 on retry; 3 between N legs of different widths, poly.7), contacts, diffusion breaks, width in sites; `budget`: the width bound from the rules alone and where a placement's columns go (reports/synth.md) |
| `route.tcl` | Lee/Dijkstra maze router on li1 + met1 with rip-up and reroute (cells of up to 12 legs); pins on li1 track crossings |
| `negotiate.tcl` | negotiated-congestion (PathFinder) router: fallback when the plain router cannot finish, the only router for cells over 12 legs; a port net whose pin finds no free crossing is routed on to one |
| `draw.tcl` | Magic paint: wells, rails, scnfet/scpfethvt devices (areaid.sc), contacts, li1/met1 with same-net gap fill, labels and ports |
| `check.sh` | Magic full DRC between kit taps and in an abutment array (signoff/magic_drc.tcl), the kit KLayout deck on the same two arrangements (signoff/drc_klayout.sh) + netgen LVS |
| `bad_input.sh`, `report.sh` | bad-input test driver; reports/synth.md |

## Template (lower half; the upper half is its mirror about the VPWR rail)

li1 tracks j at y = 0.17 + 0.34 j: j0 VGND rail, j1 N contacts, j2 channel, j3 gate pads (poly contact
at 1.165, 0.025 below the track, so that a 1.00 um P leg needs no fold: licon.9 + psdm.5a), j4 channel,
j5 over P, j6 P contacts, j7 beside the middle rail (li1 passes under the met1 rail to the other half).
Columns every 0.23 um (half a site); odd columns are the pin tracks. N diffusion from y = 0.235 up, P
diffusion from 2.485 down (poly end caps keep poly.2 to the mirrored neighbour). VPWR contacts reach the
middle met1 rail by an mcon on the contact and a met1 stub (track 7 stays free for nets crossing to the
other half); VGND straps end on the outer li1 rails (mcons every 0.46).

Implants run edge to edge at fixed heights (MASKHINTS_NSDM/PSDM written into the .mag): nsdm from
0.19 below the outer edge up to 1.015 (highest N diffusion + nsd.5a), psdm from 1.36 (lowest P
diffusion - psd.5a) across the middle to its mirror. Any neighbour, kit tap, kit cell or a mirrored
copy, then abuts without an implant sliver (nsdm.1/psdm.1 in the kit KLayout deck).

Staggered gate pads: a second pad tier at y = 1.585 (low pad 1.165 + pad height 0.33 + 0.09, where the
corners of two pads 0.46 apart are poly.2 apart), on track j4; allowed where the P diffusion around it is
at most 0.58 um wide (licon.9 + psdm.5a). Neighbouring gates then alternate low/high at 0.46 um pitch.
The high pad's li1 blocks track j5 for other nets over three columns.

Dense pad rule (template.tcl ypad, place.tcl can_tier/pick_tier, issue 14; main.tcl `dense_rule`).  Two more tiersTwo more tiers, a stagger
pair below the first: tier 2 at 0.93 (licon.14 above the top of a 0.42 um N leg, 0.655) reached on track
j3 by a li1 bar, tier 3 at 1.35 (0.42 above it) on j3, allowed where the P diffusion around it is at most
0.815 wide.  Pairs 2 columns apart: 0-1, 2-3, 2-1.  A raised pad (tier 1 or 3) next to a wider P leg of
the same chain is allowed when its own P leg is narrow enough: draw.tcl narrows the shared source/drain
to the narrower leg's width within licon.9 + psdm.5a of the contact (scpfethvt has no poly.7 overhang
rule; the wide gate keeps its W).  Each gate takes a tier that the next gate can pair with (not before a
diffusion break).  The flops' 0.64-0.75 um P legs beside 0.42 um N legs then stagger too.  Each
template rule (tier pairs, blocks from the pad and bar geometry: template.tcl pad_blocks) is computed
from tech/knurl_tech.tcl.

Rules of an attempt (main.tcl `rules`, each the pad rule, the spread rounds and the free columns a
round adds before a gate beside a conflict): legacy pads with two-column spreads through every pitch,
the reference cell; then legacy pads with one-column spreads (four rounds) and dense pads with
one-column spreads (four rounds), each trying only attempts narrower than the narrowest cell so far.
A later rule's cell is kept when it is narrower and has no more in-cell met1 shapes than the reference:
no cell comes out wider, or with more met1, than under the legacy rule alone.  A later rule's attempt
with more met1 shapes than that fails like an unroutable one (main.tcl place_route), so the rule
searches on, spreading where its met1 ran (li1 was short of room there), instead of stopping at a
cell that would be refused.  The later rules are
judged harder than the reference, whose cells have all been through the proof block (main.tcl
`judge`): an attempt with a lone li1 node draw.tcl cannot stretch to li.6 is refused, every pin needs
two ways out (Pins, below), a negotiation gives up early when it is still far from conflict-free
(more than 12 conflicts at its best by pass 15, or 6 by pass 25: main.tcl `early_stop`), and
together they may spend at most 1000 negotiation passes on a cell (main.tcl `extra_passes`; counts,
so the cell is the same on any machine; Status).  An attempt that fails the same way under an
earlier rule (the unspread one) is not run again.

Narrow legs (issue 14): devices from W = 0.36 (tech `dev.wmin`).  A leg too narrow to reach over its
contact from the row edge (below 0.42) hugs the contact instead (template.tcl diff_y: N diffusion
ends licon.5c above the j1 contact, P below the j6 one), so its range lies inside any wider leg's and
the shared source/drain jogs on one side only.  Below W = 0.42 Magic extracts scnfet/scpfethvt as
`sky130_fd_pr__special_nfet_01v8` / `special_pfet_01v8_hvt` (as the kit's netlists name its 0.36
devices): the input must use those names there (tests/cases/synth/and2w36.spice; the bad inputs
narrow_not_special and special_too_wide are refused).

Pins: one li1 node on an odd column, tracks 2..5, with no other net's met1 on it or beside it and no
other mcon within ct.2, so OpenROAD can drop a via on it.  And a way out (route.tcl way_out, the grid
form of views/lef/check_lef.py's LEF rule): some odd-column node of the pin's li1 (what the route
joins to the pin node on li1: the LEF port) must have its via's met1 pad clear of other nets' met1
and one met1 way to the next track north, south, east or west clear too; OpenROAD drops a via only
where a wire can leave it (a pin with in-cell met1 on every way out got DRT-0073 in every placement).
Judged once every pin is placed (a later net's met1 can close a way); a pin without one fails the
attempt like a pin without a free crossing.  The rules after the reference one ask for two ways
(route.tcl `ways_needed`): one is not always enough for OpenROAD (Status).  The pin choices
themselves are unchanged, so the reference cells, whose pins all have a way out, are byte for byte
as before.

## Status (2026-12-17)

Density (issue 14), measured 2026-12-17: three rules (main.tcl `rules`, "Rules of an attempt" above)
take the twelve library cells from 295 sites (the legacy rule alone) to 268.  Two judgements of the
later rules pay for it.  Their early stop (main.tcl `early_stop`): on the logs of all 176
negotiations the twelve cells' rules ran without it, every conflict-free one had at most 10
conflicts by pass 15 and 5 by pass 25, and the failures above 12 and 6 there held 53 % of all
passes.  And an attempt with more in-cell met1 shapes than the reference fails at once (main.tcl
place_route), so the rule searches on where it used to stop at a cell the met1 rule then refused.
With both, and a pass cap that no cell reaches (the most a cell's later rules spent: 769 of 1000),
the twelve took 1480 CPU s (eight at once on the eight-core machine), against 1030 s for 285 sites
under the earlier budget of 300 passes and 1840 s for 269 sites with neither.  Per cell (sites, met1
shapes; reference = legacy rule alone):

| cell | reference | kept | from |
|---|---|---|---|
| knurl__edff_2 | 23, 15 | 16, 15 | dense pads |
| knurl__sedff_2 | 25, 17 | 22, 16 | dense pads |
| knurl__sdffs_2 | 28, 18 | 25, 16 | dense pads |
| knurl__sdff_2 | 18, 11 | 17, 11 | dense pads |
| knurl__sdffr_2 | 32, 19 | 26, 17 | legacy pads, one-column spreads |
| knurl__sedff_1 | 25, 20 | 22, 18 | legacy pads, one-column spreads |
| knurl__fa_dpl_1 | 29, 19 | 27, 16 | legacy pads, one-column spreads |
| knurl__sdffr_1 | 29, 18 | 28, 16 | legacy pads, one-column spreads |
| knurl__fa_srcpl_1 | 24, 19 | 23, 18 | legacy pads, one-column spreads |
| knurl__sdff_1, knurl__edff_1, knurl__sdffs_1 | 18, 12; 18, 12; 26, 13 | the same | reference |

What it did to the proof block (reports/block.md, reports/compare_kit.md): the knurl map's die
7702.7 -> 7323.1 um2 at the same utilisation, routed clean with 0 pins without access; its highest
clean utilisation fell from 70 to 65 % (at 70 % detailed placement leaves five double-height cells
unplaced, DPL-0036, whatever the global placement density: mk/targets.mk), so `block_knurl
max-util/kit` is 0.93 again, a row of the unmet list.  The adders against fa_1 (tt): fa_dpl_1 delay
1.13 -> 1.06 and energy 1.53 -> 1.48, fa_srcpl_1 1.06 -> 1.03 and 1.45 -> 1.43.

Before an attempt with too much met1 failed at once, the later rules stopped at narrower cells the
met1 rule then refused (more in-cell met1 shapes than the reference, in brackets): sdffs_1 22 sites
with 17 (13), fa_dpl_1 26 with 22 (19), sdffr_1 27 with 21 (18), fa_srcpl_1 22 with 20 (19); now
three of them come out one or two sites narrower than the reference instead.  Without the early stop,
other spreads came out (fa_dpl_1 26, sdffr_1 26, but sedff_2 23, fa_srcpl_1 24): which cell wins
depends on which negotiations run to the end, so the sites move by one to three per cell with any
change of the search.  The A* form of the negotiation's search (Manhattan distance to the nearest
target) was tried: 20 % fewer nodes expanded per search, but other routes everywhere, the reference
cells with them (sedff_1 28, sdffs_2 with 20 met1 shapes), 279 sites for 1570 CPU s: not kept.
reports/synth.md lists each cell's bound from the rules and where its columns go: 13-15 sites is the
bound of every flop and adder under its partition; the router's spread is still the largest share;
the issue's 220-site target is not met (268).

What the harder judgements of the later rules caught, measured: a one-column spread of sdffr_2 at 25
sites had a lone li1 node (li.6, two in the tap arrangement, 16 in the array); a one-column spread
of sedff_2 at 24 sites had its D pin's one crossing with only the way south free, and OpenROAD found
no access point for it in any orientation (DRT-0073; the knurl map stopped there), while freeing the
way north or east, either one, gave one; the dense sdff_1 at 17 sites had three pins with one way
each on the LEF (it routed in the lib map all the same), and with two ways asked for no sdff_1
narrower than 18 routes.  The two-way rule has its own gate cases (mk/gates.mk `pinways`,
knurl/way_case.tcl: one way left fails, two pass, and each reach blocked at its last column or one
beyond).

Clean (Magic full DRC 0 and kit KLayout deck 0, each between kit taps and in an abutment array,
netgen LVS unique match; tests in mk/synth.mk; sizes in reports/synth.md):
tests/cases/synth inv (3 sites), nand2 (4), nor2 (4), aoi21 (6), tgmux2 (transmission-gate mux, 7),
clkinv (clocked inverter, 5), nand3n (narrow devices, gates at 0.46 um, 5); library cells
knurl__sdff_1 (18), knurl__edff_1 (18), knurl__fa_srcpl_1 (23 sites, 57.6 um2 = 2.87 x fa_1) and
knurl__fa_dpl_1 (27 sites, 67.6 um2 = 3.37 x fa_1); both adders also signed off (RC-extracted sim
tt/ss, originality). Target 8 sites: not met.

Flops (issue 5): all ten come out of the synthesiser, each signed off (mk/signoff.mk: DRC tap/array
Magic and KLayout 0, LVS, RC-extracted simulation tt and ss, originality); area against the kit cell of
the same function in reports/synth.md.  Measured 2026-12-16 on branch synth-speed, each cell run alone
by `KNURL_DEBUG=1 bin/knurl` under /usr/bin/time (CPU = user seconds, wall = elapsed; Magic start-up
and xschem netlisting included), up to four at once on the shared 8-core machine at load 50-60, so
wall times are 1.2-4x the CPU times and vary run to run; "before" = main at d999831, same conditions:

| cell | sites | area um2 | / kit | CPU | wall | before: sites, CPU, wall |
|---|---|---|---|---|---|---|
| knurl__sdff_1 | 18 | 45.04 | 1.71 sdfxtp_1 | 7.3 s | 17 s | 18, 15.2 s, 17 s |
| knurl__sdff_2 | 18 | 45.04 | 1.64 sdfxtp_2 | 8.4 s | 14 s | 18, 18.3 s, 23 s |
| knurl__edff_1 | 18 | 45.04 | 1.50 edfxtp_1 | 9.3 s | 11 s | 19, 128.2 s, 556 s |
| knurl__edff_2 | 23 | 57.56 | 1.92 edfxtp_1 | 12.0 s | 35 s | 23, 52.8 s, 111 s |
| knurl__sdffr_1 | 29 | 72.57 | 2.32 sdfrtp_1 | 29.3 s | 38 s | 29, 585.6 s, 1435 s |
| knurl__sedff_1 | 25 | 62.56 | 1.72 sedfxtp_1 | 21.6 s | 43 s | 25, 95.0 s, 176 s |
| knurl__sdffs_1 | 26 | 65.06 | 1.93 sdfstp_1 | 46.0 s | 82 s | 26, 184.3 s, 325 s |
| knurl__sdffs_2 | 28 | 70.07 | 2.00 sdfstp_2 | 22.7 s | 44 s | 28, 67.4 s, 124 s |
| knurl__sdffr_2 | 32 | 80.08 | 2.46 sdfrtp_2 | 82.2 s | 146 s | 32, 373.7 s, 1088 s |
| knurl__sedff_2 | 25 | 62.56 | 1.67 sedfxtp_2 | 24.9 s | 50 s | 28, 231.8 s, 702 s |
| knurl__fa_dpl_1 | 29 | 72.57 | 3.62 fa_1 | 20.5 s | 35 s | 29, 78.3 s, 110 s |
| knurl__fa_srcpl_1 | 24 | 60.06 | 3.00 fa_1 | 23.3 s | 54 s | 24, 71.6 s, 234 s |

All ten flops: 264 s CPU (before 1752 s); the adders 20-23 s each (before 72-78 s).  The same layouts
built again by `make -j4` at load 5-10 with the window rule below (reports/synth.md, which now also
lists CPU time): 6.1-76 s CPU per flop, 257 s all ten (wall 263 s), adders 25 and 27 s; an earlier
build at load 7-15 without it took 337 s: CPU times vary by about 30% from run to run here.  Issue
targets (each adder < 10 s, all ten flops < 60 s): not met, 2.5x and 4.3x away.
Before and after side by side (16:05-16:20, main d999831 and this branch run at the same time, four
at once, load 2-8 rising to 60 at the end), CPU s (wall s): sdffr_1 557 (568) -> 29.3 (30.7),
sdffr_2 333 (340) -> 77.2 (78.0), sdffs_1 204 (209) -> 56.0 (57.5), sedff_2 155 (157) -> 29.4 (31.3),
edff_1 81.5 (83.7) -> 11.2 (12.0), fa_dpl_1 77.1 (77.6) -> 22.9 (23.0), fa_srcpl_1 78.4 (80.7) -> 30.6
(30.9); the other flops after: sdff_1 5.0, sdff_2 6.6, edff_2 13.4, sedff_1 24.1, sdffs_2 24.1; all
ten flops 276 s CPU, 286 s wall.  What made it
faster (no per-cell code or parameter; nine of the twelve layouts byte-identical to before):
- negotiate.tcl / route.tcl searches: per-node geometry cached once per attempt (neighbours, the keys
  a node conflicts with, per-net hard rules and via legality) instead of proc calls and key splitting
  per step, heap inlined, and a neighbour skipped before its conflicts are counted when it is already
  reached at or below the cheapest possible step (every settled node).  Same costs, same tie-breaking,
  same routes: sdff_1's negotiation 6.8 -> 1.5 s, sdffr_2's first 20 passes 9.4-11.0 -> 2.5 s (tclsh);
- order.tcl: the LCS table as row lists shared by both fill variants, identical column sequences
  placed once, and an order placed only until it is wider than the sixth narrowest so far (gates only
  move right; place.tcl columns wmax): 7200 placements per half -> about 110;
- negotiate.tcl: a net whose search window (the columns it read: two either side of the nodes it
  expanded) saw no change since its last route, at the same congestion factor, is not searched again
  (it would read the same values and return the same route): the windows span most of the cell, so
  only about 14% of the reroutes are saved, 12% of sdffr_2's negotiation time (tclsh, same input);
- main.tcl: partition options once, placements once per pitch (the pad rule does not change them);
  cells over 12 legs go straight to negotiation (the plain router finished none of their attempts);
- negotiate.tcl pin reach: 10 attempts of the flops converged and then failed because an input pin (D,
  SCD, DE) found no free crossing; now that net gets a pin target (nearest odd-column node on tracks
  2..5 clear of other met1 and vias) for up to 25 more passes.  edff_1 routes at its first attempt
  (18 sites instead of 19), sedff_2 at its third (25 instead of 28), sdffr_1 at its second instead of
  its eleventh.  An attempt that still fails fails exactly as before (same terminals to spread around).
Where the time goes now: negotiation passes (about 30 nets, each a Dijkstra over most of the grid:
about 130 000 node expansions per 20 passes on sdffr_2, 20 us each in Tcl), most of it in attempts that
fail after 80 passes (sdffr_2: five of six attempts; sdffs_1: three).
Tried and dropped (measured on all twelve cells):
- giving up a negotiation at pass 30 when its conflicts are still above a tenth of the first pass's
  (no converging one was above 6%): faster, but the spread that follows reads the conflicts of the last
  pass, so the cells change at random: sdffr_2 32 -> 29 sites, sedff_1 25 -> 24, edff_2 23 -> 22, but
  sdffs_1 +1, sdffs_2 +1, sedff_2 +1, fa_dpl_1 +1 and sdffr_1 29 -> 32 (and slower: 71 s);
- the heap as two flat lists: no measurable gain;
- A* in the negotiation (10 x grid steps to the nearest target, admissible): fewer nodes per search,
  but the routes and so the convergence change: sdff_1's negotiation 1.5 -> 5.7 s, edff_1's 4.4 ->
  1.4 s, sdffr_2's failing 80 passes 14.9 -> 13.3 s (tclsh, same inputs): no clear gain, not kept.

The adders under the same rule: fa_dpl_1 29 sites in 174 s (before 26, 308 s), fa_srcpl_1 24 in 207 s
(before 23, 146 s): they now route at an earlier pitch after spreading, a little wider.

What routed the last four (main.tcl spread, negotiate.tcl, draw.tcl; a rule of the synthesiser, no
per-cell edit).  Their negotiations ended on the middle-rail crossing (tracks 6-7: every P-contact row
column taken at pitch 2) or, once that was spread, with a pin that found no free crossing:
- spread accumulates: each round adds two more free columns before every gate next to a conflict
  (before, the second round set the same gaps again and repeated the first attempt exactly: sdffr_2);
- a conflict on tracks 6-7 spreads both halves at that x (a crossing needs a free column in both);
  via conflicts (v,...) are read too (they were skipped);
- an attempt that fails before negotiating (a terminal boxed in) or whose negotiation succeeds but
  leaves a pin without a free crossing now leaves those terminals for the spread (before: no
  conflicts, no spread, straight to the next pitch);
- pins after negotiation are placed again with the failing net first (once per net): sedff_2's D and
  SCD pins failed only because an earlier pin took the last crossing;
- draw.tcl: the same-net corner-to-corner gap fill only between real corners of the net's outline;
  a via pad inside a track-2 wire beside a gate pad gave a diagonal fill 0.065 from another net's
  track-3 wire (li.3, sdffr_2).
Against issue 5's targets: every flop is still 1.5-2.5x its kit cell's area (target <= 1) and they
take 7-82 s CPU each, 264 s all ten (target: all ten in 60 s; see the table above).

Where the area goes (measured 2026-12-16 with tclsh on the stages, best order of each half at pitch 2):
- Lower bound of the template: a row of k gates is at least `place::min_width` wide (every gate
  carries a poly pad, so gates are 2 columns = 0.46 um apart at best, first gate at column 3, an end
  contact after the last): 7 gates 9 sites, 8 gates 10, 9 gates 11.  Both adders have 16 nfets of
  at most 0.655 um (no folding), so one of the two N rows holds 8 gates: **10 sites (25.0 um2,
  1.25 x fa_1) is the narrowest either adder can be in this template**; issue 4's 8 sites (20 um2)
  cannot be reached by any placement or router here, only by another template (a third pad tier,
  or gates at the uncontacted 0.36 um pitch, which pass-transistor nodes rarely allow).
  The flops' bound is below their kit cells' area (sdff_1: 8+8 legs per half, 10 sites = 25.0 um2
  against sdfxtp_1's 26.28), so issue 5's area target is not excluded by the template.
- What the placement adds to the bound, sdff_1 (18 sites, bound 10): of the 9 gate-to-gate steps of
  its wider half, 1 is at pitch 2, 6 at pitch 3 (a high pad is not allowed next to a P leg wider than
  `phigh_wmax` 0.58 um: sdff_1 has P legs of 0.64 x6, 0.75, 1.0) and 2 are diffusion breaks of 5
  columns: +3 sites from the pitch, +3 from the breaks, +2 from rounding and the ends.  sdffr_1 (22
  sites placed), wider half: 6 steps at pitch 3, 4 breaks; fa_dpl_1 (17), wider half: 10 steps at
  pitch 2, 1 at pitch 3, 1 break, but 13 gate columns for 9 N and 9 P legs (few N/P gate pairs share a net).
- What routing adds: nothing for sdff_1/_2 and edff_1 (they route as placed); the others fail their
  first negotiation with 15-85 conflicts left and are spread: fa_dpl_1 17 -> 29 sites, sdffr_1 22 ->
  29, sdffs_2 20 -> 28, edff_2 17 -> 23, sdffr_2 22 -> 32.
- Tried and dropped (this session, all twelve cells, 6 at a time on the loaded machine): giving up a
  negotiation at pass 30 when over 10 % of its first-pass conflicts remain, and spreading only where
  the accumulated congestion history is at least half its maximum, 3 rounds: edff_2 23 -> 19 sites,
  fa_dpl_1 29 -> 28, fa_srcpl_1 24 -> 23, sdffr_2 32 -> 31, but sdffs_2 28 -> 36, sdffr_1 29 -> 31,
  sedff_1 25 -> 27, sedff_2 25 -> 26, and most cells slower (fa_dpl_1 41 -> 167 s, sdffr_1 51 -> 272 s):
  a narrower spread at the same conflicts often fails where the wide one routes (fa_dpl_1 at 29 sites
  failed with it), so the wide spread's success comes from room everywhere, not at the hot spots.

Tried and dropped: putting off a spread more than 1.5x as wide as its attempt until every pitch has
failed (fa_dpl_1 then routes at pitch 4, 27 sites but in 699 s instead of 29 in 174 s; sdffs_1 the same
26 sites in 344 s instead of 166 s; the other ten unchanged, byte-identical): not worth the time.

Not tried (measured above that spreading is enough to route; these would make the cells narrower):
gates of one net shared by the two P rows on one poly under the middle rail (a free crossing for the
clock nets clkp/clkn, which cross in every flop), and crossing columns planned in placement rather
than found by a failed negotiation (each failed attempt costs 40-190 s on the loaded machine).

Not yet: the full adders and the four flops above. Measured 2026-12-16 (KNURL_DEBUG=1 prints every attempt):
fa_dpl_1 places at 16 sites with staggered pads and break filling (17 without filling, 20 at pitch 3),
fa_srcpl_1 at 16 (18, 20); neither
routes, also with 3 or 6 spare sites (20-24 sites, 130-190 s per attempt on the loaded machine):
negotiation stops at a few nets fighting around the middle-rail crossings (track 7) and the pad rows.
The full retry chain (pitch 2, 3, 4 at 16, 20, 24-25 sites) fails too, each time around tracks 6-7 of
the lower half: the capacity to cross the middle rail, not the width, is what stops the adders now.
Why still 16-18 sites (fa_dpl_1, best order per half): 9-12 gate columns per half, of which only 4-7
hold an N and a P gate (pass-transistor logic: N and P gates of one column rarely share a net), only
3-4 pads can go high (the 1.0 um P legs of the four inverters forbid high pads next to them), and 3-4
diffusion breaks per half cost 5 columns each (difftap.3 between end contacts). Next steps, in order:
- fewer or cheaper breaks first (the largest cost: fa_dpl_1's upper half has gates at columns
  3 5 | 10 12 14 | 19 | 22 | 27 29, three breaks of 5 columns);
- split columns (an N and a P gate of different nets in one column: N pad low at 1.165, P pad at 1.705 =
  low pad + pad height + poly.2, P legs <= 0.46) were tried and dropped: a split column needs pitch 3
  on both sides, so it rarely beats two staggered columns, and no case nor either adder chose it;
- for the breaks: order.tcl now also tries an alignment that emits the other row's unmatched gates
  where one row breaks (fill, when it keeps the LCS length): 17 -> 16 and 18 -> 16 sites; next, keep
  the wide inverter legs at chain ends, away from narrow runs, and search orders for fewer breaks;
- first for routing: more capacity across the middle rail (a crossing needs track 7 in both halves,
  every second column at most, next to the P contacts and VPWR stubs of track 6), e.g. met1 crossings
  over the rail are impossible (it is met1), so li1 under it must be planned, or a partition that
  keeps nets in one half; staggered pads also block j2..j5 locally;
- then route the adders; the flops follow.
How the adders got routed, measured 2026-12-16 (KNURL_DEBUG=1 prints every attempt and, on a
failed negotiation, the last pass as a map with its conflicts):
- Partition: single-leg FM moves could not leave the half-half start (pass-transistor logic joins
  every leg by diffusion, so moving one leg first adds a crossing net): 8 nets crossed the middle
  rail. A start that groups legs by gate net and scores every split of the groups puts inverters
  A/B + XOR/XNOR + nand/nor in one half, CIN inverter + sum/carry muxes + output inverters in the
  other: 4 crossing nets (x xn nand nor), both adders.
- Negotiation: the present-congestion factor grew 1.3x per pass without bound (1e8 at pass 80);
  nets then minimise conflicts strictly first and a few deadlock (fa_dpl_1 at pitch 4 sat at 2-6
  conflicts for 60 passes). Capped at 20: 0 conflicts at pass 54, fa_dpl_1 routes at pitch 4.
- Spread: free columns at the right edge do not help (fa_srcpl_1 pitch 3 + 3 spare sites: 36-60
  conflicts, worse), nor more width everywhere (pitch 5, 26 sites: 16-33 conflicts), more passes
  (160: 10-16), other order pairs, or choosing the pair whose crossing nets' terminals line up
  across the halves. What works: two free columns before each gate next to a node the failed
  negotiation left conflicted, then route again (twice per pitch). fa_srcpl_1: pitch 2 placed at
  17 sites, spread to 23, routed.
- li.6: a pin reached over met1 could be a lone 0.17 x 0.17 li1 square; draw.tcl stretches it.
- fa_dpl_1: pitch 2 (17 sites) fails at once (a contact of nand boxed in by other terminals, so no
  conflict list to spread around); pitch 3 (21) ends at 38-57 conflicts, spread to 28 still fails;
  pitch 4 (27) routes.
- Time on the shared machine: fa_dpl_1 about 220-330 s, fa_srcpl_1 about 110 s (sdff_1 70-95 s,
  edff_1 100 s). A negotiation attempt costs 40-90 s (80 passes of about 1 s in Tcl); ordering
  7-12 s per half and pitch. The one-half option is no longer placed for cells over 12 legs (it
  cost 23 s per pitch and is never the narrowest).

Next steps, in order:
- fa_dpl_1 narrower: a placement rule that keeps every contact reachable (pitch 2 dies with a boxed-in
  terminal before negotiating), then the spread rule applies there too; spread at pitch 3 by one
  column instead of two;
- speed (see the flop table: 2026-12-16 speed work): most time is now in negotiations that fail after
  80 passes; cutting them short changes the spread that follows (measured: cells change both ways), so
  a rule that predicts the spread without the failed negotiation (crossing columns planned in
  placement) is the way to cut them (A* measured: no clear gain, see the flop table);
- area: fewer or cheaper diffusion breaks (3-4 per half at 5 columns each); the 8-site target
  needs a different template idea, not more search;
