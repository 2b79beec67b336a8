# bad input: the function names pin B, which the cell does not have
name: tb_badfn_1
family: einv
drive: 1
pins:
  A: input
  EN: input
  Z: output
  VDD: power
  VSS: ground
outputs:
  Z:
    function: "!(A&B)"
    three_state: "!EN"
    driver_type: null
arcs:
  - {from: A, to: Z, sense: negative_unate, type: combinational, when: null}
cdl: cells/tb_einv_1.cdl
