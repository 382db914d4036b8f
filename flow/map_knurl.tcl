# Cell map: the knurl library (not yet usable: the cells are not clean, see reports/block.md).
fa_a  knurl__fa_dpl_1
fa_b  knurl__fa_srcpl_1
sdff  knurl__sdff_1
sdffr knurl__sdffr_1
sdffs knurl__sdffs_1
sedff knurl__sedff_1
inv   inv
