* tb_mux3_1: non-inverting 3:1 mux, drive 1. X = A2 while S1 = 1, else A1 while S0 = 1, else A0.
* Topology: two levels of inverting 2:1 muxes (clocked-inverter stacks sharing a select
* inverter). Level 1 picks !A0/!A1 by S0 onto n01; A2 is inverted to n2; level 2 picks n01/n2
* by S1 onto X, so the two inversions cancel and X is driven by the level-2 stacks
* (1 finger(s) each). Simpler than a 3-high stack per input and no extra output stage.
* The kit has no 3:1 mux.
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_mux3_1 X A0 A1 A2 S0 S1 VDD VSS
*.PININFO A0:I A1:I A2:I S0:I S1:I X:O VDD:B VSS:B
MP0 S0B S0 VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 S0B S0 VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 S1B S1 VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN1 S1B S1 VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP2 n2 A2 VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN2 n2 A2 VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP3 pa0 A0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 n01 S0 pa0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 n01 S0B na0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 na0 A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 pa1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 n01 S0B pa1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 n01 S0 na1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 na1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 pb0 n01 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 X S1 pb0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 X S1B nb0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 nb0 n01 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 pb1 n2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP10 X S1B pb1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 X S1 nb1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 nb1 n2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
