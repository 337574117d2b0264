* a subcircuit inside a subcircuit
.subckt a d
.subckt b d
.ends
.ends
