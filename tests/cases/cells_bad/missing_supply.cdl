* bad input: no VSS port
.SUBCKT tb_einv_1 Z A EN VDD
MP0 ENB EN VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
.ENDS
