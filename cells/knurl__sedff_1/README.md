# knurl__sedff_1

Positive-edge scan flip-flop with data enable: on the rising edge of CLK, Q <= SCE ? SCD : (DE ? D : Q); scan overrides the enable.

Static master-slave flip-flop: local clock inverters (clkn = !CLK, clkp = CLK), a transmission-gate master transparent while CLK = 0 with a clocked-inverter keeper, a transmission-gate slave transparent while CLK = 1 with a clocked-inverter keeper, and an output inverter. Every keeper is clocked, so no node is ever fought (no ratioed weak keeper): the cell is static and works down to any clock rate.

## Pins

| pin | dir | what |
|---|---|---|
| CLK | in | clock, rising edge active |
| D | in | data |
| DE | in | data enable (0 holds Q) |
| SCD | in | scan data |
| SCE | in | scan enable (1 selects SCD) |
| Q | out | output, full rail (static CMOS inverter) |
| VPWR, VGND | inout | supply, ground |
| VPB, VNB | inout | n-well (pfet body), p-substrate (nfet body) |

Port order of the netlist is fixed by knurl__sedff_1.sym (xschem takes the subckt port order from the symbol beside the schematic): inputs, Q, VPWR, VGND, VPB, VNB.

## Structure and sizing

Devices: sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, all L = 0.15 um.

- clock: CLK -> clkn inverter n/p 0.42/0.42 (small CLK pin load), clkn -> clkp inverter 0.42/0.64 (drives the pass gates and keepers)
- scan + enable: ONE complex gate mi = !(SCE&SCD | !SCE&DE&D | !SCE&!DE&s1) (8 N, 7 P) with SCE and DE inverters: 19 T where two cascaded muxes would take 22 (the polarity of two inverting muxes would also need an SCD inverter)
- master/slave pass gates and clocked keepers: 0.42 um (minimum for the cell rows); the keepers are clocked, so they need no ratio
- input mux pull-up 0.64 um (its series pfets set the setup time; at 0.42 the setup was 180 ps against 143 ps), pull-down 0.42
- master forward gate m1 -> m2: n 0.42 / p 0.64
- slave forward gate s1 -> s2: n 0.42 / p 0.75 (drives the output inverter and the keeper)
- output inverter s2 -> Q: n 0.65 / p 1.00

x1 and x2 differ only in the output inverter.

| | knurl__sedff_1 | sky130_fd_sc_hd__sedfxtp_1 |
|---|---|---|
| transistors | 40 (20 n, 20 p) | 42 |
| total gate width | 19.92 um | 21.40 um |
| CLK->Q rise, tt | 251.3 ps | 201.0 ps |
| CLK->Q fall, tt | 218.6 ps | 282.7 ps |
| setup (D), tt | not measured | not measured |

CLK->Q and setup: pre-layout (schematic netlists of both cells, no wiring capacitance), same deck for both: tt 1.8 V 25 C, CLK and D ideal ramps of 100 ps, 5 fF on Q, 50 % to 50 %, other inputs static (SCE = 0, DE = 1, RESET_B/SET_B = 1). Setup = the smallest D-to-CLK lead (50 % points) for which both CLK->Q delays stay within 110 % of their value at a 1 ns lead (bisection).

## Bench (bench/sim.sh on knurl__sedff_1.vec)

| corner | result | Q low / high at the samples | worst tpd |
|---|---|---|---|
| tt | PASS | 0.000 V / 1.800 V | 244 ps |
| ss | PASS | 0.000 V / 1.600 V | 403 ps |

Output swing is rail to rail at both corners (static CMOS output; no reduced-swing node reaches Q).
The stimulus proves capture of 0 and 1, hold while CLK stays high and low, scan select, DE = 0 holding Q, scan overriding DE = 0; D differs from SCD at every capture, so a copy with D and SCD exchanged fails (checked: the bench reports FAIL on the swapped copy at tt).

