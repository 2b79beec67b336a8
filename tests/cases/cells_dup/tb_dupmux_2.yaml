# planted duplicate FUNCTION: sg13g2_mux2_2's function at drive 2, with other pin names and
# another way of writing the expression
name: tb_dupmux_2
family: mux2
drive: 2
pins:
  SEL: input
  D1: input
  D0: input
  Q: output
  VDD: power
  VSS: ground
outputs:
  Q:
    function: "!(!(D1 SEL) & !(D0 SEL'))"
    three_state: null
    driver_type: null
arcs: []
cdl: cells/tb_mux2_4.cdl
