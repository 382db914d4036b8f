# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__sdffr_1
kind ff
clock CLK
inputs {CLK D RESET_B SCD SCE}
outputs {Q}
next_state "(D&!SCE) | (SCD&SCE)"
clear "!RESET_B"
clear_pin RESET_B
test {next_state "D" signals {SCD test_scan_in SCE test_scan_enable}}
