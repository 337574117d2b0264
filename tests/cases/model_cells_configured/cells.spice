* The cells of bench model
* lna_core, extracted by the project
* lna_core
.subckt lna_core rf_in rf_out vdd vss
.ends lna_core

* gm_replica
.subckt gm_replica vg ia ib vdd vss
.ends gm_replica

* bias_dac, extracted by Magic
.subckt bias_dac iref vg vdd vss
.ends bias_dac
