# tb_ebuf_1

Family ebuf, drive 1. Area 16.33 um2 (layout prBoundary).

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

## Timing, typ 1.2 V 25 C (input slew 0.174 ns; loads 0.0234, 0.0648, 0.18 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.24518 / 0.48407 / 1.141 | 0.21205 / 0.38069 / 0.84468 | 0.2063 / 0.53661 / 1.4595 | 0.14137 / 0.36364 / 0.98796 |
| EN->Z (enable) | 0.23741 / 0.47482 / 1.1383 | 0.17862 / 0.34831 / 0.81628 | 0.20829 / 0.54101 / 1.471 | 0.14632 / 0.36565 / 0.99236 |
| EN->Z (disable) | -0.017137 / 0.044487 / 0.19921 | 0.11372 / 0.1764 / 0.36126 | 0.36574 / 0.93201 / 2.5281 | 0.35893 / 0.93137 / 2.5288 |

Cell leakage (mean over states): 111 pW.

## Timing, slow 1.08 V 125 C (input slew 0.174 ns; loads 0.0234, 0.0648, 0.18 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.36267 / 0.73838 / 1.777 | 0.31199 / 0.59434 / 1.3703 | 0.31878 / 0.83282 / 2.2638 | 0.23221 / 0.59969 / 1.628 |
| EN->Z (enable) | 0.35707 / 0.73105 / 1.7752 | 0.25966 / 0.53986 / 1.3196 | 0.32352 / 0.84307 / 2.2904 | 0.23531 / 0.60414 / 1.6408 |
| EN->Z (disable) | -0.013568 / 0.061817 / 0.25699 | 0.15124 / 0.24163 / 0.49263 | 0.36899 / 0.93071 / 2.5254 | 0.35937 / 0.93005 / 2.5265 |

Cell leakage (mean over states): 569 pW.

## Pin capacitance (pF)

| pin | typ | slow |
|---|---|---|
| A | 0.0024149 | 0.0022867 |
| EN | 0.0038068 | 0.0035972 |
| Z (output) | 0.0026497 | 0.002815 |

## Off-state output leakage (A, magnitude, worst data input)

| corner | Z held at | -40 C | 0 C | 25 C | 85 C | 125 C | 150 C |
|---|---|---|---|---|---|---|---|
| typ | 0 | 1.39e-11 | 2.12e-11 | 3.83e-11 | 5.63e-10 | 2.75e-09 | 7.22e-09 |
| typ | VDD | 1.23e-11 | 1.67e-11 | 2.17e-11 | 2.18e-10 | 9.8e-10 | 2.27e-09 |
| slow | 0 | 1.78e-12 | 2.44e-12 | 3.32e-12 | 6.46e-11 | 5.76e-10 | 2.16e-09 |
| slow | VDD | 2.63e-12 | 3.39e-12 | 4e-12 | 1.72e-11 | 1.06e-10 | 2.9e-10 |
| fast | 0 | 9.98e-11 | 1.68e-10 | 4.15e-10 | 3.99e-09 | 1.46e-08 | 3.12e-08 |
| fast | VDD | 5.43e-11 | 7.81e-11 | 1.08e-10 | 1.19e-09 | 4.55e-09 | 9.63e-09 |
