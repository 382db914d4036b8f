# libbench: every Liberty entry against an independent simulation

Written by `make reports/libbench.md` (libbench/report.tcl) from the verdicts of `make libbench`
(libbench/bench.tcl on lib/, libbench/README.md).  An entry outside its band is also a row of the
UNMET list of `make test` (targets.tsv, libbench-outside-band).

| cell | tt entries | tt outside | ss entries | ss outside |
|---|---:|---:|---:|---:|
| `knurl__sdff_1` | 41 | 0 | 41 | 0 |
| `knurl__edff_1` | 34 | 0 | 34 | 0 |
| `knurl__sdff_2` | 41 | 0 | 41 | 0 |
| `knurl__edff_2` | 34 | 0 | 34 | 0 |
| `knurl__sdffr_1` | 55 | 0 | 55 | 1 |
| `knurl__sedff_1` | 48 | 0 | 48 | 0 |
| `knurl__fa_dpl_1` | 210 | 0 | 210 | 0 |
| `knurl__fa_srcpl_1` | 210 | 0 | 210 | 0 |
| `knurl__sdffs_1` | 55 | 0 | 55 | 0 |
| `knurl__sdffs_2` | 55 | 0 | 55 | 0 |
| `knurl__sdffr_2` | 55 | 0 | 55 | 0 |
| `knurl__sedff_2` | 48 | 0 | 48 | 0 |

| entry type | entries (all cells, corners) | largest \|Liberty - bench\| / band |
|---|---:|---|
| cap | 300 | 0.29 (knurl__edff_1 tt) |
| delay | 384 | 2.13 (knurl__sdffr_1 ss) |
| energy | 56 | 0.10 (knurl__sdff_2 tt) |
| hold | 120 | just-past test (no bench number) |
| leakage | 56 | 0.16 (knurl__sdffs_2 tt) |
| mpw_async | 8 | just-past test (no bench number) |
| mpw_high | 20 | just-past test (no bench number) |
| mpw_low | 20 | just-past test (no bench number) |
| recovery | 8 | just-past test (no bench number) |
| removal | 8 | just-past test (no bench number) |
| setup | 120 | just-past test (no bench number) |
| transition | 384 | 0.49 (knurl__sdffr_1 ss) |
| worst | 112 | one-sided: no other sensitising state slower than the pin pair's slowest arc |
