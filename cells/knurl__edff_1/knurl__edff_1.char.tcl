# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__edff_1
kind ff
clock CLK
inputs {CLK D DE}
outputs {Q}
next_state "(D&DE) | (IQ&!DE)"
