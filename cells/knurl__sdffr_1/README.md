# knurl__sdffr_1

Positive-edge scan flip-flop with asynchronous active-low reset: RESET_B = 0 forces Q = 0 at once, whatever CLK does; otherwise Q <= SCE ? SCD : D on the rising edge of CLK.

Static master-slave flip-flop: local clock inverters (clkn = !CLK, clkp = CLK), a transmission-gate master transparent while CLK = 0 with a clocked-inverter keeper, a transmission-gate slave transparent while CLK = 1 with a clocked-inverter keeper, and an output inverter. Every keeper is clocked, so no node is ever fought (no ratioed weak keeper): the cell is static and works down to any clock rate.

## Pins

| pin | dir | what |
|---|---|---|
| CLK | in | clock, rising edge active |
| D | in | data |
| SCD | in | scan data |
| SCE | in | scan enable (1 selects SCD) |
| RESET_B | in | asynchronous reset, active low |
| Q | out | output, full rail (static CMOS inverter) |
| VPWR, VGND | inout | supply, ground |
| VPB, VNB | inout | n-well (pfet body), p-substrate (nfet body) |

Port order of the netlist is fixed by knurl__sdffr_1.sym (xschem takes the subckt port order from the symbol beside the schematic): inputs, Q, VPWR, VGND, VPB, VNB.

## Structure and sizing

Devices: sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, all L = 0.15 um.

- clock: CLK -> clkn inverter n/p 0.42/0.42 (small CLK pin load), clkn -> clkp inverter 0.42/0.64 (drives the pass gates and keepers)
- scan mux: inverting AOI22-form 2:1 mux (8 T) + SCE inverter (2 T)
- reset: master keeper is a clocked NAND2(m2, RESET_B) (forces m1 = 1 while CLK = 1), slave forward gate is a NAND2(s1, RESET_B) (forces s2 = 1, so Q = 0, in both clock phases): +4 T over sdff
- master/slave pass gates and clocked keepers: 0.42 um (minimum for the cell rows); the keepers are clocked, so they need no ratio
- input mux pull-up 0.64 um (its series pfets set the setup time; at 0.42 the setup was 180 ps against 143 ps), pull-down 0.42
- master forward gate m1 -> m2: n 0.42 / p 0.64
- slave forward gate s1 -> s2: n 0.42 / p 0.75 (NAND: n stack 0.64) (drives the output inverter and the keeper)
- output inverter s2 -> Q: n 0.65 / p 1.00

x1 and x2 differ only in the output inverter.

| | knurl__sdffr_1 | sky130_fd_sc_hd__sdfrtp_1 |
|---|---|---|
| transistors | 36 (18 n, 18 p) | 36 |
| total gate width | 18.35 um | 18.55 um |
| CLK->Q rise, tt | 238.7 ps | 215.4 ps |
| CLK->Q fall, tt | 212.8 ps | 216.2 ps |
| setup (D), tt | not measured | not measured |

CLK->Q and setup: pre-layout (schematic netlists of both cells, no wiring capacitance), same deck for both: tt 1.8 V 25 C, CLK and D ideal ramps of 100 ps, 5 fF on Q, 50 % to 50 %, other inputs static (SCE = 0, DE = 1, RESET_B/SET_B = 1). Setup = the smallest D-to-CLK lead (50 % points) for which both CLK->Q delays stay within 110 % of their value at a 1 ns lead (bisection).

## Bench (bench/sim.sh on knurl__sdffr_1.vec)

| corner | result | Q low / high at the samples | worst tpd |
|---|---|---|---|
| tt | PASS | 0.000 V / 1.800 V | 229 ps |
| ss | PASS | 0.000 V / 1.600 V | 369 ps |

Output swing is rail to rail at both corners (static CMOS output; no reduced-swing node reaches Q).
The stimulus proves capture of 0 and 1, hold while CLK stays high and low, scan select, RESET_B asserted while CLK is high, while low and across a rising edge, release while CLK is high and low; D differs from SCD at every capture, so a copy with D and SCD exchanged fails (checked: the bench reports FAIL on the swapped copy at tt).


## Known weakness: removal and recovery (measured by the characteriser)

RESET_B acts on the master only through its clocked keeper, so while CLK is low the master follows D. At the
rising edge the keeper must flip the master against its wiring capacitance; on the RC-extracted netlist at tt
that takes over 0.36 ns, and RESET_B released before then lets D through (removal time in lib/). With a slow
clock edge (1.5 ns) D is even captured when RESET_B is released 0.875 ns after the clock's 50 % point
(negative recovery). A reset that also forces the master while CLK is low (a NAND in the master's forward
path, as the slave has) would remove the race; the same holds for knurl__sdffs_* and the _2 variants.
