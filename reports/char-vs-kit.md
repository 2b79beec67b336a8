# Characteriser accuracy against the kit Liberty

Written by `tallybus char --vs-kit` (`make char-vs-kit`): the kit's own sg13g2_mux2_1 and sg13g2_ebufn_2, characterised from the kit's spice netlist (schematic, no parasitics) by `tallybus char`, compared with the kit's Liberty. Error = (ours - kit) / kit at each of our grid points inside the kit's axes (kit table interpolated bilinearly); mean is signed, max is of |error|. The kit's three_state_disable tables were made with a measurement of its own, which the kit does not document; ours is described in `tallybus/char/core.py`, so those rows compare two different definitions.

## sg13g2_mux2_1, typ (sg13g2_stdcell_typ_1p20V_25C)

| arc | table | mean error | max abs error | points |
|---|---|---|---|---|
| A0->X combinational | cell_rise | -0.0% | 7.2% | 49 |
| A0->X combinational | cell_fall | -1.5% | 6.8% | 49 |
| A0->X combinational | rise_transition | -1.9% | 13.4% | 49 |
| A0->X combinational | fall_transition | -2.8% | 15.3% | 49 |
| A1->X combinational | cell_rise | +0.6% | 12.3% | 49 |
| A1->X combinational | cell_fall | -1.5% | 6.8% | 49 |
| A1->X combinational | rise_transition | -5.8% | 32.1% | 49 |
| A1->X combinational | fall_transition | -2.9% | 15.6% | 49 |
| S->X combinational when !A0&A1 | cell_rise | +0.1% | 5.0% | 49 |
| S->X combinational when !A0&A1 | cell_fall | -0.4% | 4.5% | 49 |
| S->X combinational when !A0&A1 | rise_transition | -1.7% | 11.3% | 49 |
| S->X combinational when !A0&A1 | fall_transition | -2.0% | 8.5% | 49 |
| S->X combinational when A0&!A1 | cell_rise | -1.9% | 5.7% | 49 |
| S->X combinational when A0&!A1 | cell_fall | -0.8% | 3.9% | 49 |
| S->X combinational when A0&!A1 | rise_transition | -1.6% | 7.6% | 49 |
| S->X combinational when A0&!A1 | fall_transition | -2.0% | 6.3% | 49 |
| S->X combinational | cell_rise | +6.4% | 34.8% | 49 |
| S->X combinational | cell_fall | +6.1% | 23.6% | 49 |
| S->X combinational | rise_transition | -1.7% | 11.3% | 49 |
| S->X combinational | fall_transition | -2.0% | 8.5% | 49 |

| pin | capacitance | ours pF | kit pF | error |
|---|---|---|---|---|
| A0 | rise_capacitance | 0.00353 | 0.00282 | +25.0% |
| A0 | fall_capacitance | 0.00352 | 0.00274 | +28.4% |
| A1 | rise_capacitance | 0.00353 | 0.00293 | +20.5% |
| A1 | fall_capacitance | 0.00352 | 0.00284 | +23.7% |
| S | rise_capacitance | 0.00579 | 0.00510 | +13.7% |
| S | fall_capacitance | 0.00571 | 0.00500 | +14.1% |

cell_leakage_power: ours 195.1 pW, kit 246.3 pW (-20.8%).

## sg13g2_ebufn_2, typ (sg13g2_stdcell_typ_1p20V_25C)

| arc | table | mean error | max abs error | points |
|---|---|---|---|---|
| A->Z combinational | cell_rise | +0.4% | 3.3% | 42 |
| A->Z combinational | cell_fall | -0.6% | 4.1% | 42 |
| A->Z combinational | rise_transition | +2.8% | 9.6% | 42 |
| A->Z combinational | fall_transition | +3.6% | 13.9% | 42 |
| TE_B->Z three_state_enable | cell_rise | -0.0% | 6.4% | 42 |
| TE_B->Z three_state_enable | cell_fall | -31.1% | 40.9% | 42 |
| TE_B->Z three_state_enable | rise_transition | +1.5% | 10.6% | 42 |
| TE_B->Z three_state_enable | fall_transition | +5.0% | 23.7% | 42 |
| TE_B->Z three_state_disable | cell_rise | +129.6% | 838.2% | 42 |
| TE_B->Z three_state_disable | cell_fall | +85.0% | 1699.2% | 42 |
| TE_B->Z three_state_disable | rise_transition | +1637.9% | 8980.0% | 42 |
| TE_B->Z three_state_disable | fall_transition | +4608.1% | 15078.5% | 42 |

| pin | capacitance | ours pF | kit pF | error |
|---|---|---|---|---|
| A | rise_capacitance | 0.00331 | 0.00266 | +24.5% |
| A | fall_capacitance | 0.00328 | 0.00258 | +27.3% |
| TE_B | rise_capacitance | 0.00641 | 0.00658 | -2.6% |
| TE_B | fall_capacitance | 0.00665 | 0.00618 | +7.5% |

cell_leakage_power: ours 205.8 pW, kit 236.4 pW (-12.9%).

Largest |error| over the delay and transition tables of combinational and enable arcs: 40.9%.
