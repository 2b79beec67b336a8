# tb_ebuf_8

Family ebuf, drive 8. Area 87.091 um2 (layout prBoundary).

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

## Timing, typ 1.2 V 25 C (input slew 0.174 ns; loads 0.1872, 0.5184, 1.44 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.26412 / 0.50132 / 1.1623 | 0.2375 / 0.40676 / 0.87415 | 0.20922 / 0.53429 / 1.4568 | 0.14221 / 0.36436 / 0.98779 |
| EN->Z (enable) | 0.28225 / 0.51925 / 1.1802 | 0.17575 / 0.34528 / 0.81365 | 0.20923 / 0.535 / 1.4589 | 0.14516 / 0.36436 / 0.98901 |
| EN->Z (disable) | -0.019093 / 0.041858 / 0.19591 | 0.14632 / 0.21522 / 0.39929 | 0.35348 / 0.9221 / 2.5182 | 0.35104 / 0.92211 / 2.5194 |

Cell leakage (mean over states): 527.1 pW.

## Timing, slow 1.08 V 125 C (input slew 0.174 ns; loads 0.1872, 0.5184, 1.44 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.3802 / 0.75441 / 1.7953 | 0.34289 / 0.62282 / 1.4005 | 0.3201 / 0.82854 / 2.2597 | 0.23248 / 0.59915 / 1.6279 |
| EN->Z (enable) | 0.40596 / 0.77698 / 1.809 | 0.25362 / 0.53372 / 1.3105 | 0.32036 / 0.82995 / 2.2631 | 0.23153 / 0.5999 / 1.6295 |
| EN->Z (disable) | -0.014746 / 0.057778 / 0.25205 | 0.1847 / 0.28169 / 0.53004 | 0.35585 / 0.92028 / 2.5156 | 0.35031 / 0.92056 / 2.5166 |

Cell leakage (mean over states): 2442.4 pW.

## Pin capacitance (pF)

| pin | typ | slow |
|---|---|---|
| A | 0.0067101 | 0.0063222 |
| EN | 0.012461 | 0.011586 |
| Z (output) | 0.015094 | 0.015948 |

## Off-state output leakage (A, magnitude, worst data input)

| corner | Z held at | -40 C | 0 C | 25 C | 85 C | 125 C | 150 C |
|---|---|---|---|---|---|---|---|
| typ | 0 | 1.11e-10 | 1.69e-10 | 3.06e-10 | 4.5e-09 | 2.2e-08 | 5.78e-08 |
| typ | VDD | 9.81e-11 | 1.34e-10 | 1.73e-10 | 1.74e-09 | 7.84e-09 | 1.82e-08 |
| slow | 0 | 1.42e-11 | 1.95e-11 | 2.66e-11 | 5.17e-10 | 4.61e-09 | 1.73e-08 |
| slow | VDD | 2.1e-11 | 2.71e-11 | 3.2e-11 | 1.37e-10 | 8.46e-10 | 2.32e-09 |
| fast | 0 | 7.98e-10 | 1.34e-09 | 3.32e-09 | 3.19e-08 | 1.17e-07 | 2.5e-07 |
| fast | VDD | 4.34e-10 | 6.25e-10 | 8.62e-10 | 9.56e-09 | 3.64e-08 | 7.7e-08 |
