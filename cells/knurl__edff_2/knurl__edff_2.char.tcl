# Characterisation spec (views/liberty): what the Liberty says the cell does.
name knurl__edff_2
kind ff
clock CLK
inputs {CLK D DE}
outputs {Q}
next_state "(D&DE) | (IQ&!DE)"
