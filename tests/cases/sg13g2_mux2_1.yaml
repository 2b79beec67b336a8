# The kit's sg13g2_mux2_1, described in our spec format so that `tallybus char` can characterise
# it from the kit's spice netlist for the accuracy report (reports/char-vs-kit.md). Not a cell of ours.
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
    function: "(!S*A0)+(S*A1)"
    three_state: null
    driver_type: null
arcs:
  - {from: A0, to: X, sense: positive_unate, type: combinational, when: null}
  - {from: A1, to: X, sense: positive_unate, type: combinational, when: null}
  - {from: S, to: X, sense: non_unate, type: combinational, when: null}
cdl: libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
