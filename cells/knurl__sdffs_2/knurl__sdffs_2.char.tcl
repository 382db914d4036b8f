# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__sdffs_2
kind ff
clock CLK
inputs {CLK D SCD SCE SET_B}
outputs {Q}
next_state "(D&!SCE) | (SCD&SCE)"
preset "!SET_B"
preset_pin SET_B
test {next_state "D" signals {SCD test_scan_in SCE test_scan_enable}}
