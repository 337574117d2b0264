* an .ends with no .subckt
.ends
