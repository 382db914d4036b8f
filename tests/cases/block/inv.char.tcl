name inv
kind comb
inputs {A}
outputs {Y}
functions {Y "!A"}
