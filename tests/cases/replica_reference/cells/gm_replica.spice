* stand-in replica schematic
.subckt gm_replica a b
.ends
