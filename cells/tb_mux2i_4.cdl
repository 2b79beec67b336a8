* tb_mux2i_4: inverting 2:1 mux, drive 4. Y = !A0 while S = 0, Y = !A1 while S = 1.
* Topology: as tb_mux2i_1 (two clocked-inverter stacks onto Y sharing one select inverter),
* with 4 fingers in each stacked device. The select inverter (1.48/2.24 um, ng=2)
* drives two stacked gates of the drive, at about a quarter of that load.
* Nearest kit cell: sg13g2_mux2_2 (non-inverting, buffered); the kit has no inverting mux.
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_mux2i_4 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP1 p0 A0 VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MP2 Y S p0 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN1 Y SB n0 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MN2 n0 A0 VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MP4 Y SB p1 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN3 Y S n1 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MN4 n1 A1 VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
