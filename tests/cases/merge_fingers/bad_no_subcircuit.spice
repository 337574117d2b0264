* no subcircuit at all
R1 a b 1k
