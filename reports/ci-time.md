# CI time per stage

Written by `tallybus ci-time` from the stage tables that `make test` wrote (reports/ci-time/<n>cores.tsv, one per core count; wall seconds, result in brackets when not a pass). A 2-core run is `taskset -c 0,1 bash .ci/run` (`nproc` then says 2).

| stage | 2 cores | 6 cores | 8 cores |
|---|---|---|---|
| build:venv | 29 | 28 | 28 |
| build:rules | 0 | 0 | 0 |
| build:kitcheck | 8 | 8 | 7 |
| build:verilog | 0 | 0 | 1 |
| build:template | 0 | 0 | 0 |
| build:layout | 1382 | 495 | 387 |
| build:pex | 150 | 63 | 59 |
| build:lef | 1 | 1 | 1 |
| build:xor | 0 | 1 | 1 |
| build:liberty | 1231 | 441 | 327 |
| schem | 5 | 3 | 2 |
| drc-cells | 14 | 15 | 15 |
| lvs-cells | 30 | 10 | 9 |
| width | 6 | 6 | 7 |
| postlayout | 64 | 22 | 16 |
| faults-pex | 53 | 36 | 34 |
| pex-report | 0 | 0 | 0 |
| lef-check | 2 | 2 | 1 |
| abut | 87 | 56 | 50 |
| pin-access | 670 | 219 | 181 |
| liberty-check | 0 | 0 | 0 |
| keeper | 11 | 11 | 11 |
| resim | 24 | 10 | 10 |
| block-signoff | 386 | 239 | 218 |
| pytest | 142 | 143 | 128 |
| damage | 1 | 0 | 0 |
| **total (make test)** | **4296** | **1809** | **1493** |

Limit: 3600 s on 2 cores. The 2-core run took 4296 s: UNMET by 696 s.
