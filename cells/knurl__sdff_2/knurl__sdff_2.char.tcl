# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__sdff_2
kind ff
clock CLK
inputs {CLK D SCD SCE}
outputs {Q}
next_state "(D&!SCE) | (SCD&SCE)"
test {next_state "D" signals {SCD test_scan_in SCE test_scan_enable}}
