# tb_einv_1

Family einv, drive 1. Area 14.515 um2 (layout prBoundary).

## Pins

| pin | direction |
|---|---|
| A | input |
| EN | input |
| Z | output |
| VDD | power |
| VSS | ground |

## Function

- Z: function `!A`, three_state `!EN`

| A | EN | Z |
|---|---|---|
| 0 | 0 | Z |
| 0 | 1 | 1 |
| 1 | 0 | Z |
| 1 | 1 | 0 |

## Timing, typ 1.2 V 25 C (input slew 0.174 ns; loads 0.0234, 0.0648, 0.18 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.23096 / 0.46965 / 1.1302 | 0.18984 / 0.3594 / 0.82708 | 0.21834 / 0.54557 / 1.4689 | 0.14942 / 0.36926 / 0.99325 |
| EN->Z (enable) | 0.21967 / 0.45812 / 1.1216 | 0.17167 / 0.34166 / 0.80927 | 0.21706 / 0.5498 / 1.4805 | 0.15565 / 0.37117 / 0.99787 |
| EN->Z (disable) | -0.029268 / 0.031687 / 0.18142 | 0.081747 / 0.15394 / 0.33744 | 0.34994 / 0.92042 / 2.5165 | 0.34514 / 0.91905 / 2.516 |

Cell leakage (mean over states): 67.43 pW.

## Timing, slow 1.08 V 125 C (input slew 0.174 ns; loads 0.0234, 0.0648, 0.18 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.33579 / 0.71234 / 1.7524 | 0.27664 / 0.55786 / 1.3342 | 0.33412 / 0.84594 / 2.2779 | 0.2426 / 0.60904 / 1.6378 |
| EN->Z (enable) | 0.33041 / 0.70521 / 1.7522 | 0.24203 / 0.52445 / 1.3037 | 0.33733 / 0.85649 / 2.3045 | 0.24357 / 0.61398 / 1.6503 |
| EN->Z (disable) | -0.028318 / 0.0443 / 0.23183 | 0.12138 / 0.20719 / 0.45495 | 0.3459 / 0.91777 / 2.5176 | 0.34759 / 0.92008 / 2.5171 |

Cell leakage (mean over states): 413.25 pW.

## Pin capacitance (pF)

| pin | typ | slow |
|---|---|---|
| A | 0.0035328 | 0.0033511 |
| EN | 0.0033758 | 0.0032049 |
| Z (output) | 0.0015408 | 0.0016307 |

## Off-state output leakage (A, magnitude, worst data input)

| corner | Z held at | -40 C | 0 C | 25 C | 85 C | 125 C | 150 C |
|---|---|---|---|---|---|---|---|
| typ | 0 | 1.62e-12 | 1.3e-11 | 4.6e-11 | 6.43e-10 | 2.9e-09 | 6.97e-09 |
| typ | VDD | 6.87e-13 | 4.51e-12 | 1.62e-11 | 2.43e-10 | 1.09e-09 | 2.53e-09 |
| slow | 0 | 1.49e-13 | 6.53e-13 | 2.58e-12 | 6.29e-11 | 4.36e-10 | 1.4e-09 |
| slow | VDD | 7.28e-14 | 2.18e-13 | 7.72e-13 | 1.91e-11 | 1.17e-10 | 3.21e-10 |
| fast | 0 | 2.44e-11 | 1.69e-10 | 5e-10 | 4.66e-09 | 1.66e-08 | 3.44e-08 |
| fast | VDD | 5.89e-12 | 3.84e-11 | 1.21e-10 | 1.33e-09 | 5.05e-09 | 1.07e-08 |
