* bad input: a device model that is not the kit's sg13_lv_nmos/pmos
.SUBCKT tb_einv_1 Z A EN VDD VSS
MP0 ENB EN VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 ENB EN VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 np A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z ENB np VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Z EN nn VSS nokit_nmos m=1 w=740.00n l=130.00n ng=1
MN1 nn A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
