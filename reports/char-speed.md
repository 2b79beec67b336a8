# Characterisation speed: session loop vs one ngspice process per point

Written by `make bench-char` (`tallybus char --bench`) in one run: tb_mux2i_1 (A0->Y), corner typ, netlist `cells/tb_mux2i_1.cdl`, all 49 points of the kit grid, each with the same deck, window and step limit both ways.

| method | simulations | wall time s | simulations/s |
|---|---|---|---|
| separate `ngspice -b` per point | 83 | 9.84 | 8.44 |
| libngspice session loop (`alter` + `tran`) | 83 | 1.97 | 42.21 |

Session speed-up: 5.00x (required: at least 3x). Largest delay difference between the two: 9.578%.

Result: PASS
