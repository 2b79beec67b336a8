# Spec of the kit's sg13g2_mux2_1, written by this project from the kit's Verilog function
# (X = S ? A1 : A0), to develop and test extraction on a kit layout read in place.
name: sg13g2_mux2_1
family: mux2
drive: 1
pins:
  A0: input
  A1: input
  S: input
  X: output
  VDD: power
  VSS: ground
outputs:
  X:
    function: "(A0&!S)|(A1&S)"
    three_state: null
    driver_type: null
arcs: []
cdl: build/pexdev/sg13g2_mux2_1.cdl
