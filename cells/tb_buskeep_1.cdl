* tb_buskeep_1: bus keeper. One inout pin Z; holds the last level driven onto Z and gives way
* to any enabled driver. No logic arcs.
* Topology: a sense inverter Z -> ZB and a weak feedback inverter ZB -> Z (4 devices).
* Sizing: the sense inverter is a small minimum-L inverter (0.48 um / 0.72 um, L = 130 nm) so
* it loads the bus lightly. The feedback devices are made weak by length, not by a narrow
* width: W = 0.30 um, L = 1.00 um (about 1/8 the W/L of a drive-1 unit finger). They must hold
* Z against the off-leakage of many disabled tri-state drivers at ss 125 C (nA each) and still
* lose to the weakest enabled driver (tb_ebuf_1, ~100 uA) at ff -40 C. W and L are within
* the sg13_lv model's range (wmin 0.15 um); nearest kit cell sg13g2_sighold is dont_use.
.SUBCKT tb_buskeep_1 Z VDD VSS
*.PININFO Z:B VDD:B VSS:B
MP0 ZB Z VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 ZB Z VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 Z ZB VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MN1 Z ZB VSS VSS sg13_lv_nmos m=1 w=300.00n l=1.00u ng=1
.ENDS
