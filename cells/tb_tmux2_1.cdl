* tb_tmux2_1: transmission-gate 2:1 mux. X = A0 while S = 0, X = A1 while S = 1.
* Topology: A0 and A1 pass through transmission gates (on for S = 0 / S = 1, gates S and SB
* from one select inverter) onto m, then two inverters m -> mb -> X. The buffer is a
* decision: an unbuffered TG output would make every delay depend on whatever drives A0/A1,
* which a Liberty table cannot express. Buffered, the arcs still depend on the inputs: A0->X
* exists only while S = 0 and A1->X only while S = 1 (different gates), and S->X rises or falls
* according to A0/A1, so the spec gives each arc its `when`. Gates 0.48/0.72 um load m lightly.
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_tmux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN1 m SB A0 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP1 m S A0 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN2 m S A1 VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP2 m SB A1 VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MP3 mb m VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN3 mb m VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP4 X mb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 X mb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
