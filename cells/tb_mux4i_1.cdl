* tb_mux4i_1: inverting 4:1 mux, drive 1. Y = !A[2*S1+S0].
* Topology: the tb_mux4 two-level core of inverting 2:1 muxes onto m (= the selected input),
* then an output inverter m -> Y of one unit, so the output has the full inv_1 current and
* does not depend on which path is selected. The kit has no inverting 4:1 mux.
* Sizing: L = 130 nm, the minimum L of every sg13_lv device in the kit's stdcell CDL.
* Drive unit = one N 0.74 um / P 1.12 um finger (the kit inv_1 widths, P/N = 1.5 for the hole
* mobility). An inverter of drive N has N unit fingers; a clocked-inverter (tri-state) stage of
* drive N has N unit fingers in each stacked device, the kit's own convention (sg13g2_einvn_2 and
* sg13g2_ebufn_2 stack 1.48 um / 2.24 um ng=2), so drive N gives N times the drive-1 current.
* Small inverters (select, enable, pre-drivers) are 0.48 um / 0.72 um, or 1/4 of the load they drive.
.SUBCKT tb_mux4i_1 Y A0 A1 A2 A3 S0 S1 VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I Y:O VDD:B VSS:B
MP0 S0B S0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 S0B S0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 S1B S1 VDD VDD sg13_lv_pmos m=1 w=720.00n l=130.00n ng=1
MN1 S1B S1 VSS VSS sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP2 pa0 A0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 n01 S0 pa0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 n01 S0B na0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 na0 A0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 pa1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 n01 S0B pa1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 n01 S0 na1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 na1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 pb0 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 n23 S0 pb0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 n23 S0B nb0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 nb0 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 pb1 A3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP9 n23 S0B pb1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 n23 S0 nb1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 nb1 A3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 pc0 n01 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP11 m S1 pc0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN10 m S1B nc0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 nc0 n01 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 pc1 n23 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP13 m S1B pc1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN12 m S1 nc1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 nc1 n23 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14 Y m VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN14 Y m VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
