* tb_einv_1: tri-state inverter. Z = !A while EN = 1; Z floats while EN = 0.
* Topology: clocked-inverter stack VDD-P(A)-P(ENB)-Z and Z-N(EN)-N(A)-VSS, plus an enable
* inverter EN -> ENB (6 devices). A sits next to the rails, the enable next to Z, so a
* disabled stage shows Z only the small enable-gated junctions.
* Sizing: L = 130 nm, the minimum L that every sg13_lv device in the kit's stdcell CDL uses.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit's inv_1 widths, P/N = 1.5 for the
* hole mobility). A tri-state stage of drive N gets N unit fingers in each stacked device, the
* kit's own convention (sg13g2_einvn_2 stacks 1.48 um / 2.24 um ng=2), so tb_einv_1 gives about
* half the current of sg13g2_einvn_2, with an active-high enable where the kit has TE_B.
* The enable inverter drives only the P stack gate (1.12 um): 0.48 um / 0.72 um keeps EN's
* load near A's.
.SUBCKT tb_einv_1 Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MP0 ENB EN VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 ENB EN VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 np A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z ENB np VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Z EN nn VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 nn A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
