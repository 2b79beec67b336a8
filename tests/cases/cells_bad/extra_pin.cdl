* bad input: port B is not a pin of the tb_einv_1 spec
.SUBCKT tb_einv_1 Z A B EN VDD VSS
MP0 ENB EN VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 ENB EN VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 np A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z ENB np VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Z EN nn VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 nn B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
