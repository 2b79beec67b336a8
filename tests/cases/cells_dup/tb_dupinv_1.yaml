# planted near-miss: sg13g2_mux2_1's function with the output inverted is NOT a duplicate
name: tb_dupinv_1
family: mux2i
drive: 1
pins:
  A0: input
  A1: input
  S: input
  Y: output
  VDD: power
  VSS: ground
outputs:
  Y:
    function: "!((A0&!S)|(A1&S))"
    three_state: null
    driver_type: null
arcs: []
cdl: cells/tb_mux2i_1.cdl
