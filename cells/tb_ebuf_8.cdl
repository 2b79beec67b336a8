* tb_ebuf_8: tri-state buffer, drive 8, active-HIGH enable. Z = A while EN = 1; Z floats while EN = 0.
* Topology: input inverter A -> AB, enable inverter EN -> ENB, and one clocked-inverter
* output stack VDD-P(ENB)-P(AB)-Z / Z-N(AB)-N(EN)-VSS (8 devices). The stack devices have
* 8 unit finger(s) each (5.92 um / 8.96 um). Pre-drivers: the A inverter
* (1.48/2.24 um, ng=2) drives both stack gates, the enable inverter
* (0.74/1.12 um, ng=1) only the P gate; each about a quarter of its load.
* Nearest kit cell sg13g2_ebufn_8: same stack widths, but an active-low TE_B enable.
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_ebuf_8 Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP1 ENB EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 ENB EN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 p ENB VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MP3 Z AB p VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MN2 Z AB n VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
MN3 n EN VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
.ENDS
