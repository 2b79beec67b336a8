* tb_mux2_4: non-inverting 2:1 mux, drive 4. X = A0 while S = 0, X = A1 while S = 1.
* Topology: an inverting mux core (two clocked-inverter stacks onto m sharing the select
* inverter) and an output inverter m -> X of drive 4 (4 fingers, 2.96 um / 4.48 um).
* The core stacks have 1 finger(s): a quarter of the output gate width, as the kit's
* ebufn_8 sizes its pre-driver. The kit's mux2 stops at drive 2 (sg13g2_mux2_2).
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_mux2_4 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 m S p0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 m SB n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n0 A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 m SB p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 m S n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 X m VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN5 X m VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
