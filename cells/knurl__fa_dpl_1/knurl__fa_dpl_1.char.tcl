# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__fa_dpl_1
kind comb
inputs {A B CIN}
outputs {COUT SUM}
functions {SUM "(A^B^CIN)" COUT "(A&B) | (A&CIN) | (B&CIN)"}
