* tb_tmux2_1: transmission-gate inverting 2:1 mux. Y = !A0 while S = 0, Y = !A1 while S = 1.
* Topology: A0 and A1 pass through transmission gates (on for S = 0 / S = 1; gates S and SB
* from one select inverter) onto m, then one output inverter m -> Y (8 devices).
* Decisions: (1) the output is buffered: an unbuffered TG output would make every delay depend
* on whatever drives A0/A1, which a Liberty table cannot express. Buffered, the arcs still
* depend on the inputs: A0->Y exists only while S = 0 and A1->Y only while S = 1 (through
* different gates), and S moves Y up or down according to A0/A1, so each arc has a `when`.
* (2) One output inverter, so the output is inverting: a non-inverting TG mux at drive 1
* would have exactly the function of the kit's sg13g2_mux2_1 (a duplicate under the kit check).
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL. The
* output inverter is one drive unit (N 0.74 um / P 1.12 um, the kit inv_1 widths, P/N = 1.5).
* The transmission gates (N 0.74 um / P 1.12 um) pass both levels with about one unit's
* resistance, so the internal edge on m stays close to the input edge; the select inverter
* drives two gate pairs: 0.48 um / 0.72 um.
.SUBCKT tb_tmux2_1 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MN1 m SB A0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 m S A0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 m S A1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 m SB A1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y m VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Y m VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
