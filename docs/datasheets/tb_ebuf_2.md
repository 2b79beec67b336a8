# tb_ebuf_2

Family ebuf, drive 2. Area 27.216 um2 (layout prBoundary).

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

## Timing, typ 1.2 V 25 C (input slew 0.174 ns; loads 0.0468, 0.1296, 0.36 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.24417 / 0.48279 / 1.1435 | 0.21176 / 0.38268 / 0.84805 | 0.20577 / 0.53351 / 1.4563 | 0.13914 / 0.36193 / 0.98601 |
| EN->Z (enable) | 0.24882 / 0.48631 / 1.1486 | 0.1751 / 0.34492 / 0.8127 | 0.20413 / 0.5359 / 1.4628 | 0.14273 / 0.36278 / 0.98814 |
| EN->Z (disable) | -0.0177 / 0.042836 / 0.19717 | 0.12245 / 0.18771 / 0.3723 | 0.35947 / 0.9247 / 2.5208 | 0.35113 / 0.92438 / 2.5217 |

Cell leakage (mean over states): 175.38 pW.

## Timing, slow 1.08 V 125 C (input slew 0.174 ns; loads 0.0468, 0.1296, 0.36 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.35797 / 0.73366 / 1.7744 | 0.31296 / 0.5954 / 1.37 | 0.31727 / 0.82734 / 2.2582 | 0.2297 / 0.59618 / 1.6244 |
| EN->Z (enable) | 0.36823 / 0.74031 / 1.7814 | 0.25311 / 0.53351 / 1.3116 | 0.32007 / 0.83201 / 2.2714 | 0.22939 / 0.59876 / 1.6309 |
| EN->Z (disable) | -0.015857 / 0.05924 / 0.25389 | 0.15937 / 0.25305 / 0.50305 | 0.36105 / 0.92273 / 2.5179 | 0.3523 / 0.92257 / 2.519 |

Cell leakage (mean over states): 874.8 pW.

## Pin capacitance (pF)

| pin | typ | slow |
|---|---|---|
| A | 0.0037429 | 0.0035519 |
| EN | 0.0048513 | 0.0045575 |
| Z (output) | 0.0041802 | 0.0044064 |

## Off-state output leakage (A, magnitude, worst data input)

| corner | Z held at | -40 C | 0 C | 25 C | 85 C | 125 C | 150 C |
|---|---|---|---|---|---|---|---|
| typ | 0 | 2.78e-11 | 4.23e-11 | 7.66e-11 | 1.13e-09 | 5.5e-09 | 1.44e-08 |
| typ | VDD | 2.45e-11 | 3.35e-11 | 4.33e-11 | 4.35e-10 | 1.96e-09 | 4.54e-09 |
| slow | 0 | 3.55e-12 | 4.87e-12 | 6.65e-12 | 1.29e-10 | 1.15e-09 | 4.32e-09 |
| slow | VDD | 6.53e-08 | 6.77e-12 | 7.99e-12 | 3.43e-11 | 2.12e-10 | 5.8e-10 |
| fast | 0 | 2e-10 | 3.36e-10 | 8.3e-10 | 7.97e-09 | 2.92e-08 | 6.24e-08 |
| fast | VDD | 1.09e-10 | 1.56e-10 | 2.15e-10 | 2.39e-09 | 9.1e-09 | 1.93e-08 |
