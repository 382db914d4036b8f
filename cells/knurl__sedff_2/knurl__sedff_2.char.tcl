# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__sedff_2
kind ff
clock CLK
inputs {CLK D DE SCD SCE}
outputs {Q}
next_state "(SCD&SCE) | (!SCE&((D&DE) | (IQ&!DE)))"
test {next_state "(D&DE) | (IQ&!DE)" signals {SCD test_scan_in SCE test_scan_enable}}
