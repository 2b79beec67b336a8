* tb_ebuf_16: tri-state buffer, drive 16, active-HIGH enable. Z = A while EN = 1; Z floats while EN = 0.
* Topology: input inverter A -> AB, enable inverter EN -> ENB, and four equal clocked-inverter
* output stacks VDD-P(ENB)-P(AB)-Z / Z-N(AB)-N(EN)-VSS in parallel on Z, 4 unit fingers per
* device (16 in all: 11.84 um / 17.92 um per stacked position). Four stacks rather than one,
* because the layout lays each stack out as a stage of its own (spec `stages`). Pre-drivers: the A inverter
* (2.96/4.48 um, ng=4) drives both stack gates, the enable inverter
* (1.48/2.24 um, ng=2) only the P gate; each about a quarter of its load.
* Nearest kit cell sg13g2_ebufn_8 (the kit's largest) has half this stack and an active-low TE_B.
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_ebuf_16 Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP1 ENB EN VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN1 ENB EN VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP2 p0 ENB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MP3 Z AB p0 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN2 Z AB n0 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MN3 n0 EN VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP4 p1 ENB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MP5 Z AB p1 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN4 Z AB n1 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MN5 n1 EN VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP6 p2 ENB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MP7 Z AB p2 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN6 Z AB n2 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MN7 n2 EN VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP8 p3 ENB VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MP9 Z AB p3 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN8 Z AB n3 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MN9 n3 EN VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
