# tb_ebuf_4

Family ebuf, drive 4. Area 45.36 um2 (layout prBoundary).

## Pins

| pin | direction |
|---|---|
| A | input |
| EN | input |
| Z | output |
| VDD | power |
| VSS | ground |

## Function

- Z: function `A`, three_state `!EN`

| A | EN | Z |
|---|---|---|
| 0 | 0 | Z |
| 0 | 1 | 0 |
| 1 | 0 | Z |
| 1 | 1 | 1 |

## Timing, typ 1.2 V 25 C (input slew 0.174 ns; loads 0.0936, 0.2592, 0.72 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.26924 / 0.50594 / 1.1667 | 0.24158 / 0.41206 / 0.87935 | 0.20796 / 0.53464 / 1.4577 | 0.14267 / 0.3647 / 0.98805 |
| EN->Z (enable) | 0.25608 / 0.49252 / 1.1538 | 0.17636 / 0.34624 / 0.81455 | 0.21013 / 0.53588 / 1.4601 | 0.14505 / 0.36539 / 0.98957 |
| EN->Z (disable) | -0.018272 / 0.042164 / 0.19636 | 0.12268 / 0.1918 / 0.37592 | 0.35762 / 0.92311 / 2.5191 | 0.34817 / 0.92289 / 2.5201 |

Cell leakage (mean over states): 287.81 pW.

## Timing, slow 1.08 V 125 C (input slew 0.174 ns; loads 0.0936, 0.2592, 0.72 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.38667 / 0.76093 / 1.8016 | 0.34934 / 0.63041 / 1.4074 | 0.32093 / 0.82899 / 2.2604 | 0.23324 / 0.60032 / 1.6284 |
| EN->Z (enable) | 0.37452 / 0.74543 / 1.783 | 0.25504 / 0.53532 / 1.3133 | 0.32263 / 0.83211 / 2.2671 | 0.23253 / 0.60157 / 1.6316 |
| EN->Z (disable) | -0.016558 / 0.05828 / 0.25271 | 0.16308 / 0.25704 / 0.50623 | 0.3596 / 0.92111 / 2.5163 | 0.34997 / 0.92088 / 2.5176 |

Cell leakage (mean over states): 1372.7 pW.

## Pin capacitance (pF)

| pin | typ | slow |
|---|---|---|
| A | 0.0037401 | 0.0035549 |
| EN | 0.008275 | 0.0077462 |
| Z (output) | 0.0078182 | 0.0082543 |

## Off-state output leakage (A, magnitude, worst data input)

| corner | Z held at | -40 C | 0 C | 25 C | 85 C | 125 C | 150 C |
|---|---|---|---|---|---|---|---|
| typ | 0 | 5.55e-11 | 8.47e-11 | 1.53e-10 | 2.25e-09 | 1.1e-08 | 2.89e-08 |
| typ | VDD | 4.91e-11 | 6.69e-11 | 8.66e-11 | 8.71e-10 | 3.92e-09 | 9.09e-09 |
| slow | 0 | 7.1e-12 | 9.74e-12 | 1.33e-11 | 2.58e-10 | 2.31e-09 | 8.64e-09 |
| slow | VDD | 1.05e-11 | 1.36e-11 | 1.6e-11 | 6.87e-11 | 4.23e-10 | 1.16e-09 |
| fast | 0 | 3.99e-10 | 6.71e-10 | 1.66e-09 | 1.59e-08 | 5.84e-08 | 1.25e-07 |
| fast | VDD | 2.17e-10 | 3.12e-10 | 4.31e-10 | 4.78e-09 | 1.82e-08 | 3.85e-08 |
