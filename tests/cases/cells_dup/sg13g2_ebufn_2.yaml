# planted duplicate NAME: an active-high tri-state buffer that takes a kit cell's name
name: sg13g2_ebufn_2
family: ebuf
drive: 2
pins:
  A: input
  EN: input
  Z: output
  VDD: power
  VSS: ground
outputs:
  Z:
    function: "A"
    three_state: "!EN"
    driver_type: null
arcs: []
cdl: cells/tb_ebuf_2.cdl
