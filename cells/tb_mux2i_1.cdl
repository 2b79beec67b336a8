* tb_mux2i_1: inverting 2:1 mux. Y = !A0 while S = 0, Y = !A1 while S = 1.
* Topology: two clocked-inverter stacks onto Y that share one select inverter S -> SB
* (10 devices): the A0 stack is on while S = 0 (P gate S, N gate SB), the A1 stack while
* S = 1 (P gate SB, N gate S). Data next to the rails, select next to Y.
* Sizing: L = 130 nm (the kit's minimum sg13_lv L, used by all its stdcells). Drive unit =
* one N 0.74 um / P 1.12 um finger (kit inv_1 widths); as in tb_einv_1 and the kit's
* einvn/ebufn, a stage of drive N has N unit fingers in each stacked device, so
* drive 2 and 4 give 2x and 4x this current. Nearest kit cell sg13g2_mux2_1 is non-inverting
* (two stages, 12 devices); this single stage saves one inverter delay and two devices.
* The select inverter drives two stack gates (0.74 + 1.12 um): 0.48 um / 0.72 um.
.SUBCKT tb_mux2i_1 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y S p0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Y SB n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n0 A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y SB p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 Y S n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
