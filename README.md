# knurl

```
make         # build the library: every cell from source, every view (under build/)
make test    # run every test and check; ends with "N passed, N failed"
```

Both run on a fresh machine of the project's kind (Debian 13 `chip`: magic 8.3, netgen, klayout, xschem 3.4,
ngspice 45, openroad, sta, yosys, iverilog, PDK in `$PDK_ROOT`, default `/opt/pdk`). `make deps` (part of
`make`) names any missing tool. `.ci/run` runs exactly `make test`.

knurl is a standard-cell layout synthesiser for SKY130, written in Tcl and running inside Magic 8.3. It turns
transistor-level xschem schematics into DRC- and LVS-clean double-height cell layouts (5.44 um, SITE
`knurl_dh` 0.46 x 5.44) with LEF, Liberty and Verilog views for OpenROAD, beside sky130_fd_sc_hd.

## Folders (one per stage)

| folder | what |
|---|---|
| `cells/<cell>/` | one folder per cell: `<cell>.sch`, `<cell>.sym` (xschem), `<cell>.v` (model), `<cell>.vec` (stimulus), `README.md` |
| `tech/` | `knurl_tech.tcl`: every rule number and template dimension, each with the sky130 rule it comes from |
| `netlist/` | xschem batch netlisting with validation (an LVS reference never derived from layout) |
| `bench/` | pre-layout and extracted ngspice benches; expected values from the Verilog models via iverilog |
| `knurl/` | the synthesiser (Tcl inside Magic) |
| `signoff/` | DRC (Magic, KLayout), LVS (netgen), extracted simulation, originality, damage tests |
| `mk/` | one Makefile fragment per stage, included by the top Makefile |
| `tests/cases/` | test inputs written by the project; `tests/fixtures/` files taken from elsewhere |
| `reports/` | short markdown reports written by `make` |
| `build/` | everything generated (git-ignored) |

## Tests
Every check writes one result line (`PASS ...` / `FAIL ...`) under `build/results/`; `make test` runs them all
in parallel (`make -j`) and `tests/summarise.sh` prints the totals and fails on any failure.
