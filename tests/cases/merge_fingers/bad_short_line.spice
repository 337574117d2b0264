* a MOS line cut short
.subckt bad d g s b
X1 d g sg13_lv_nmos
.ends
