# tb_ebuf_16

Family ebuf, drive 16. Area 181.44 um2 (layout prBoundary).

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

## Timing, typ 1.2 V 25 C (input slew 0.174 ns; loads 0.3744, 1.0368, 2.88 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.26447 / 0.50275 / 1.1637 | 0.2384 / 0.40855 / 0.87535 | 0.21039 / 0.53478 / 1.4572 | 0.14283 / 0.36458 / 0.98824 |
| EN->Z (enable) | 0.28171 / 0.51874 / 1.1788 | 0.17585 / 0.34606 / 0.81374 | 0.21 / 0.53544 / 1.459 | 0.14608 / 0.36501 / 0.98899 |
| EN->Z (disable) | -0.018267 / 0.042173 / 0.19633 | 0.14544 / 0.21476 / 0.39814 | 0.35535 / 0.92304 / 2.5192 | 0.35188 / 0.9229 / 2.5202 |

Cell leakage (mean over states): 1053.7 pW.

## Timing, slow 1.08 V 125 C (input slew 0.174 ns; loads 0.3744, 1.0368, 2.88 pF)

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
|---|---|---|---|---|
| A->Z | 0.38269 / 0.75684 / 1.7974 | 0.34437 / 0.62512 / 1.4019 | 0.31745 / 0.82935 / 2.2608 | 0.23307 / 0.60032 / 1.6286 |
| EN->Z (enable) | 0.40302 / 0.77073 / 1.7942 | 0.25459 / 0.534 / 1.3097 | 0.32118 / 0.83045 / 2.2623 | 0.23173 / 0.60054 / 1.6285 |
| EN->Z (disable) | -0.016542 / 0.0583 / 0.25271 | 0.18549 / 0.2806 / 0.52889 | 0.35876 / 0.9212 / 2.5164 | 0.35419 / 0.92141 / 2.5175 |

Cell leakage (mean over states): 4884 pW.

## Pin capacitance (pF)

| pin | typ | slow |
|---|---|---|
| A | 0.012651 | 0.011874 |
| EN | 0.024825 | 0.023083 |
| Z (output) | 0.031273 | 0.033017 |

## Off-state output leakage (A, magnitude, worst data input)

| corner | Z held at | -40 C | 0 C | 25 C | 85 C | 125 C | 150 C |
|---|---|---|---|---|---|---|---|
| typ | 0 | 2.22e-10 | 3.39e-10 | 6.13e-10 | 9.01e-09 | 4.4e-08 | 1.16e-07 |
| typ | VDD | 1.96e-10 | 2.68e-10 | 3.47e-10 | 3.48e-09 | 1.57e-08 | 3.64e-08 |
| slow | 0 | 2.84e-11 | 3.9e-11 | 5.32e-11 | 1.03e-09 | 9.22e-09 | 3.46e-08 |
| slow | VDD | 7.3e-08 | 5.42e-11 | 6.4e-11 | 2.75e-10 | 1.69e-09 | 4.64e-09 |
| fast | 0 | 1.6e-09 | 2.69e-09 | 6.64e-09 | 6.38e-08 | 2.33e-07 | 5e-07 |
| fast | VDD | 8.68e-10 | 1.25e-09 | 1.72e-09 | 1.91e-08 | 7.28e-08 | 1.54e-07 |
