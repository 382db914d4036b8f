# Characterisation spec of the synthesiser test case tests/cases/synth/inv.spice
name inv
kind comb
inputs {A}
outputs {Y}
functions {Y "!A"}
