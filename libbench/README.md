# libbench: every Liberty entry against an independent simulation

A second bench for `lib/` (issue 15, section 2).  It shares no code with `views/liberty` (the
characteriser) or `compare/`: its own Liberty reader, Boolean functions, deck writer, stimulus,
measurements, constraint tests, model cut and ngspice driver.  It reads only the Liberty under test,
the RC-extracted netlist `build/signoff/<c>/rc/<c>.spice` and the kit's models under `$PDK_ROOT`.

```
make libbench          # every cell of lib/ at tt and ss: build/results/libbench/<cell>_<corner>.res
make libbench-damage   # the damage and good cases (after the above): build/results/libbench/{damage,good}_*.res
make libbench-reports  # reports/compare_kit.md and reports/cells.md recomputed: build/results/libbench/{compare,cells}_*.res
make reports/libbench.md  # the short report of what the bench judged (also part of `make`)
tclsh libbench/bench.tcl LIB CELL CORNER NETLIST WORKDIR [--jobs N] [--nosim] [--only RE]
tclsh libbench/reports.tcl compare|ratios|cells ...     # see the file's head
```
`bench.tcl` prints one line per entry (`ok` / `FAIL`, Liberty number, bench number, band) and exits 1
when any entry is outside its band.  WORKDIR keeps the runs (`runs/<name>.sp|.log`), the constraint
observations (`cons.tsv`), the verdicts (`results.tsv`) and the cost (`cost.txt`).  A run whose deck
is byte-equal to the one on disk is not simulated again; every deck carries the checksums of the
netlist and models it includes, so a changed layout or model never reuses an old run.  `--nosim` judges from those runs only (the
damage cases): an entry they cannot decide fails, nothing is simulated.  Both corners are in `make
test` (mk/libbench.mk), one ngspice process per run, single-threaded, `make -j` runs cells side by side.

| file | what |
|---|---|
| `bench.tcl` | one cell at one corner: which runs, which entries, the verdicts |
| `liberty.tcl` | Liberty reader (groups, attributes, tables) and writer (damaged copies) |
| `logic.tcl` | Liberty Boolean functions (`!`, `'`, `^`, `&`, space, `\|`, `+`), state enumeration |
| `cell.tcl` | what the Liberty says a cell is: pins, functions, `ff` next state, clear/preset pins; the states each test must try |
| `spice.tcl` | corners, the models cut to the netlist's devices, deck text, parallel runs and the run cache, result parsing |
| `stim.tcl` | the stimulus and measurements of each kind of run, and their readers |
| `cons.tcl` | just-past constraint tests and what a set of runs decides about a value |
| `judge.tcl` | the bands and the verdict lines |
| `damage.tcl` | damaged Liberty copies (swap, scale, set just past / just inside the band) |
| `reports.tcl` | the numbers of reports/compare_kit.md and reports/cells.md recomputed |
| `damage_report.tcl` | a damaged report copy (one number scaled) |
| `report.tcl` | reports/libbench.md from the verdicts: per cell and corner entries judged and outside, per type the closest to a band edge |


In `make test` each cell-corner's result is a check that the bench judged every entry (`libbench/run.sh`); the
number of entries outside their bands is a figure with target 0 in `targets.tsv`, printed as an `UNMET` row while
the Liberty disagrees (today every flop, until the characteriser takes the worst state everywhere: issue 15
section 1). The damage and good cases below are checks: a bench that stops catching a damaged entry fails.

## What is checked, per cell and corner
- **The corner**: the library's `nom_voltage` and `nom_temperature` are the bench's (tt 1.8 V 25 C,
  ss 1.6 V 100 C); models: the kit's `combined/sky130.lib.spice` section, cut to the devices the
  netlist uses (15 s -> 0.03 s per load); `.spiceinit` with `ngbehavior=hsa`, `ng_nomodcheck`.
- **Delay arcs** (every timing group of every output): `cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition` at two table points, index (1,0) = 0.05 ns, 0.5 fF and (3,4) = 0.5 ns, 60.1 fF,
  each in the arc's own `when` state (side inputs held).  Delays 50-50 %, transitions 20-80 %.
  `timing_sense` against the direction the output moved; a table for an edge the output never
  makes fails.  Flops: CLK->Q (`rising_edge`, `non_unate`: Q must rise and fall after CLK rises),
  clear/preset arcs (`timing_type` clear/preset from the Q value the pin forces, sense from pin edge
  and Q edge).
- **Worst state**: every sensitising state of every pin pair (from the Liberty function) is run at
  the first point and must not be slower than the slowest Liberty arc of the pair (what STA without
  conditions takes); a state with no arc of its own is run all the same.  Clear/preset: the arc also
  runs with the clock high and must not be slower.  A pin pair the function links with no arc fails.
- **Internal power** of one arc per output (the first `internal_power` group, flops: CLK) at 60.1 fF:
  supply energy from just before the input edge until the output has settled (checked: within 1 % of
  its rail), minus C V^2 for a rising output.
- **Pin capacitance** of every input: `rise_capacitance`, `fall_capacitance`, `capacitance` (their
  mean): input charge / VDD on an input edge at 0.05 ns into 0.5 fF (combinational: the largest over
  the pin's arc runs; flops: each pin toggled alone with the clock low, async pins idle).
- **Leakage** from `.op`: combinational cells every input state (`leakage_power` per `when`, and the
  mean as `cell_leakage_power`); flops every state of the non-clock inputs with the clock low, with Q
  held low and with Q held high (a `.nodeset` on the nets that drive Q; the run checks Q came out
  so), mean against `cell_leakage_power`.
- **Setup, hold, recovery, removal, min_pulse_width** at one point each (constraint tables: their
  first clock slew, 0.01 ns; pulse widths: 0.05 ns edges), by a just-past test over every state that
  can occur instead of a search:
  - setup/hold of each sync pin, each edge: every state of the other sync pins (data, scan, enable)
    and of IQ in which the two captures differ, Q starting at the other capture so that the right
    outcome moves Q (where no state moves Q, an enable's hold, the states where Q must stay);
  - recovery/removal of each async pin: every sync state whose capture differs from the forced value;
  - CLK pulse widths: Q moving each way, every sync state that loads the new value;
  - async pulse width: the clock low and high, the first sync state loading each value.
  At the Liberty value + m the right capture must happen in every state; at the value - m it must
  fail in at least one (else the Liberty is loose by more than m).  Pass: Q crosses 50 % towards its
  expected level no later than 1.1 x the bench's own reference delay after the event (CLK->Q at the
  test's clock slew into 3.4 fF; the async pin's delay for its pulse) and stays there; a Q that must
  stay never crosses.  Data edges 0.15 ns, Q load 3.4 fF (the Liberty's conventions, views/README.md).
  The sync state is set 2.8 ns before the clock edge that loads it (see "Traps").  The minus tests
  run one state per entry and round, the state whose Q crossed latest at v + m first.  Where the
  plus test fails, the failing states are also run at v + 3m, 7m, 15m so the report says by how much.

## The reports' numbers (`reports.tcl`, `make libbench-reports`)
- **reports/compare_kit.md**, every knurl and kit cell of its measured tables at tt and ss (23 cells,
  the kit cells' RC netlists from the compare stage, their functions from the kit's own Liberty):
  area (from the LEF, to the report's rounding); flops: CLK->Q rise and fall, CLK capacitance,
  energy per clock cycle with D toggling and with D steady (supply plus what the CLK and D drivers
  source, two whole cycles of libbench's own clock), setup and hold of D rise and fall by the same
  just-past test (the report's value +/- m, in the report's state: scan off, enable on, set/reset
  idle); adders: the three arcs rise and fall, energy per vector from the supply and from the input
  drivers over the report's Gray cycle, PDP.  All at the report's 0.15 ns slews and 8.8 fF loads,
  within the bands above.  The bench-sanity table: its bench column against the same runs, its
  Liberty column against libbench's own bilinear lookup in the Liberty (to 0.6 ps).  The knurl / kit
  tables follow from the measured tables (ratios within 0.015, setup/hold differences within 2 ps).
  All 46 cell-corners and the ratio tables pass (measured: CLK->Q within 0.2 %, energies within 2 %).
- **reports/cells.md**: transistor count (n/p) and gate width of every row from the schematic
  netlists (knurl: build/netlist/; kit: the kit's spice): all 36 numbers agree.
- Damage: compare_kit.md's knurl__sdff_1 tt CLK->Q doubled, its sdff_1/sdfxtp_1 setup difference
  doubled, cells.md's sdff_1 gate width halved: each caught.

## Bands (`judge.tcl`) and the measured agreement
| entry | band | measured on entries that pass (all 24 cell-corners) |
|---|---|---|
| delay | 5 % + 5 ps | 2.3 % at most |
| transition | 8 % + 5 ps | 8.9 % (2.1 ps: the Liberty's 10 ps time step on a 24 ps edge) |
| internal energy | 15 % + 1 fJ | combinational 0.2 %; flops -8 .. +14 % (the Liberty's windows, see below) |
| pin capacitance | 10 % + 0.1 fF | 3.7 % |
| leakage | 10 % + 0.5 pW | 6.6 % |
| constraint margin m | 5 % of the value + 20 ps | - |

A factor of 2 or 0.5, a rise/fall swap where rise and fall differ by more than the band, a swapped
sense and a best-state value in a slower state's arc all fail (damage cases below).  A constraint is
decided from the runs at v +/- m; a damaged value is judged from the same runs, so it is caught once
it moves more than 2m from the real one (the runs bracket the truth in (v - m, v + m]).

## Cost (measured)
From an empty build/libbench (after the merge with main, so the 12 RC extractions ran again too),
`make -j3 libbench libbench-damage libbench-reports` on this shared machine (load 12-26 during the
run: CPU seconds are inflated): **829 CPU s, about 14 CPU-minutes** (user 744.2 + sys 84.4; wall
633 s).  Of it: the Liberty bench 615 s of ngspice over 1805 runs (24 cell-corners), the report
checks 166 s over 450 runs (46 cell-corners, 3-5 s each), the 94 damage and good cases about 23 s
(no run), the rest tclsh and the RC extractions.  An earlier run of the Liberty bench and its damage
cases alone: 606 CPU s.  Again with every run cached (as after `make test`'s `rm -rf
build/results`): 27 CPU s for the Liberty bench and damage cases.  Per cell-corner: adders 37 runs,
22-24 s (18 arcs x 2 points, time points forced around each measured edge); flops 34-134 runs,
9-45 s (sedff the most: 6 states for SCE's tests).  Where it goes: an ngspice run costs about 0.12 s
before its first time step (netlist expansion of the model subcircuits), a 50 ps constraint run
0.2-0.3 s, a delay run 0.6-1.3 s.

## What the bench found, and where it stands
Today every entry of all 24 cell-corners lies within its band (`make libbench`, after issue 15 section 1:
views/README.md "The worst state everywhere"); 53 entries of the flops were outside before.  What it found
in the Liberty before that change, listed by the issue author, as this bench found them (`v` the Liberty,
bracket from the bench's runs):

| cell corner | entry | Liberty | this bench |
|---|---|---|---|
| sedff_1 tt | D setup_rising fall | 0.7012 | fails at 0.7562 with SCD=1 (SCE=0, DE=1), passes at 0.8663 (issue: 0.866) |
| sedff_1 ss | D setup_rising fall | 1.1670 | fails at 1.2453 with SCD=1, passes at 1.7154 (issue: 1.424) |
| sdffr_1 tt / ss | RESET_B min_pulse_width_low | 0.2773 / 0.3672 | fails at 0.3112 / 0.4055 with CLK high, passes at 0.7854 / 0.9426 (issue: 0.529 / 0.894) |
| sdffr_1 tt | CLK min_pulse_width_low | 0.3945 | fails at 0.4343 in 6 of 8 states, both Q directions; passes at 0.5137 (issue: 0.468) |
| sedff_1 tt | CLK min_pulse_width_low | 0.3359 | fails at 0.3727 (DE=1, Q falling), passes at 0.4463 (issue: 0.392) |
| every x1 flop ss | CLK->Q rise_power at 60.1 fF | | bench 41-52 % above the Liberty at 0.5 ns clock slew (edff_1, sdff_1, sdffr_1, sdffs_1, sedff_1); issue: about 4x at the slowest clock |
| sdffr_1 tt / ss | RESET_B recovery_rising | -0.2656 / -0.4531 | **not reproduced**: passes in all 4 states at -0.2323 / -0.4105 (Q 6.7 % past the reference at ss), fails at -0.2989 / -0.4958 (issue: -0.210 / -0.327); with a 0.01 ns release edge instead of 0.15 ns, at ss: Q 0.764 ns after CLK at -0.4105 against the 0.720 ns reference (6 %), so the edge is not the reason; the issue's reference delay or load may differ |

Further failures the bench found (section 1's worst state, or the characteriser's measurement), all
mended by that change:

| entry | cell/corner |
|---|---|
| SCE setup_rising rise (D=1 SCD=0: Q falls; sdff_1 tt 0.279 fails at 0.313, passes at 0.517) | every scan flop, tt and ss |
| SCE hold_rising rise (D=0 SCD=1) | every scan flop at tt and ss, but sdffr_1 at ss |
| SCE setup / hold fall, DE setup fall, D setup fall (SCD=1) | sedff_1, sedff_2, tt and ss |
| DE hold_rising fall | sedff_1 tt |
| DE setup_rising rise (D=0: Q falls) | edff_1, edff_2, sedff_1, sedff_2, tt and ss |
| CLK min_pulse_width_low | every flop at ss; sdffr_1/2, sdffs_2, sedff_1/2 at tt |
| CLK min_pulse_width_high | edff_1, sdffr_1 at ss |
| RESET_B min_pulse_width_low (CLK high) | sdffr_1, sdffr_2, tt and ss |
| SET_B min_pulse_width_low loose (passes in every state 0.042 ns below the Liberty) | sdffs_1, sdffs_2 tt |
| CLK->Q fall_power at 60.1 fF, Liberty 22-28 % high (its window opens 1 ns after the data change, while the master still switches at ss) | sdffr_1, sedff_1, sedff_2 ss |
| cell_leakage_power 9298.8 / 506.5 / 1538.2 nW against 0.075 / 0.103 / 0.105 nW: the characteriser's `.op` stopped at a latch's metastable point (edff_2, D=0 DE=1: 20.7 uA) | edff_2 tt, sedff_1 ss, sedff_2 ss |

Results per cell-corner: `build/results/libbench/<cell>_<corner>.res.log` (every line) or
`results.tsv` under build/libbench/<corner>/<cell>/.  Before section 1: tt: adders pass (210 entries
each); edff_1 1, edff_2 2, sdff_1/2 2, sdffr_1/2 4, sdffs_1 3, sdffs_2 4, sedff_1 9, sedff_2 8 of 34-55
entries fail; ss: adders pass; edff_1 4, edff_2 2, sdff_1 4, sdff_2 3, sdffr_1 6, sdffr_2 4, sdffs_1 4,
sdffs_2 3, sedff_1 11, sedff_2 10.  After: 0 everywhere.  With the characteriser's pulse widths still on
0.15 ns edges, six were loose (every SET_B/RESET_B low pulse but sdffr_1 ss, sdff_1 tt's CLK high pulse: the
bench passed 0.03-0.06 ns below them with its 0.05 ns edges); the characteriser now uses 0.05 ns edges too.
The recovery row of the issue's table is not reproduced here (above): its Liberty value was kept by section 1
(sdffr_1 tt -0.266 ns) and the bench agrees with it.

## Damage cases (mk/libbench.mk, all judged from the cached runs, none simulates)
On knurl__fa_dpl_1 tt, knurl__sdff_1 tt (entries that pass there), knurl__sdffr_1 tt (recovery,
removal, the clear arc) and knurl__sdffs_1 ss (SET_B pulse width, the only async pulse width that
passes anywhere).  Each must fail with the damaged entry named:
- rise and fall swapped (`swap_edges`), sense swapped (`swap_sense`: adder, flop CLK->Q, clear arc);
- best state: every arc of a pin pair given the pair's fastest values (`best_values`), and only the
  fastest arc kept (`best_only`, caught by the worst-state check from runs already made);
- each entry type (delay, transition, energy, capacitance, leakage, setup, hold, recovery, removal,
  pulse width) scaled by 2 and by 0.5;
- each entry type just past its band on both sides: numbers at bench +/- 1.1 bands, constraints at
  v' with v' -/+ m(v') 1.1 margins beyond the run that decided v;
- good cases: each number type at bench +/- 0.9 bands must pass (adders: the whole cell; the flop:
  that type's entries, `--only`).
91 cases; all pass (every damage caught, every good case passes).

## Traps (measured)
- A flop's `.op` is ambiguous and can stop at a latch's metastable point (above); Q is held by a
  `.nodeset` on one node of each net driving Q.  Every sub-node set: 24.5 CPU s for 32 instances,
  one node: 5.4 s, none: 3.7 s.
- A state set shortly before the clock edge still moves Q: knurl__sdff_1 ss, D hold, Q falling,
  state set 1.8 ns before the edge: Q 0.619 ns after it, 2.3 ns: 0.570, 2.8 or 3.8 ns: 0.567.  Every
  data change comes 2.8 ns before the edge that loads it (sedff_1 needs 1.4 ns of setup at ss).
- An async pin's edge shortly after the clock's last edge meets a cell that has not settled: the
  268-site knurl__sdffr_1 at ss, RESET_B 0.5 ns into 60.1 fF, clock low from 0.8 ns: RESET_B->Q
  0.695 ns with the edge starting at 1.7 ns, 0.756 at 2.3, 0.778 at 3.5, 0.780 at 7.6 (the
  Liberty, 2 ns after the clock: 0.779).  The async edge now comes `settle` (2.8 ns) after it too.
- `.meas` interpolates linearly between time points: a 39.0 ps transition read 40.6 ps (10 ps largest
  step) or 46.0 (20 ps); 50 ps with time points forced every 8 ps for 1.5 ns after each measured input
  edge (an unloaded PWL source's corners) read 39.1 at the same cost as 10 ps everywhere.
- Transient supply current is no leakage measurement: averaged over a quiet ns it came out -1200 ..
  +1600 nW for a 0.07 nW flop.

## Left out
- reports/cells.md's bench columns (PASS, swing, worst tpd, energy over each cell's .vec run on the
  schematic netlist) are not recomputed: that needs a second .vec bench (bench/sim.tcl's job); only
  its transistor counts and gate widths are.
- Delay tables are checked at two points, constraints at one clock slew, power at one point per
  output; slew-dependent faults elsewhere in a table are not seen.
- Constraint data slew (0.15 ns) and Q load (3.4 fF) are the Liberty's conventions, not varied.
