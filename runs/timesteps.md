# Cold start at three time steps

Made by scripts/timesteps.py (`make timesteps`): the coldstart testbench at 50% AM1 on the schematic, with the largest time step of the transient set to 5, 10 and 20 ns at each corner, run from commit 3ef3283.

| Corner | Largest step | vloc_up_us | release_us | rst_falls | vloc_min_v | vloc_end_v | wrong_decisions |
|---|---|---|---|---|---|---|---|
| tt | 5 ns | 27.212 | 27.374 | 0 | 1.0089 | 1.094 | 0 |
| tt | 10 ns | 27.215 | 27.434 | 0 | 1.0146 | 1.0922 | 0 |
| tt | 20 ns | 27.539 | 27.74 | 0 | 1.0139 | 1.0941 | 0 |
| ss_cold | 5 ns | 34.761 | 38.157 | 0 | 1.0562 | 1.1381 | 0 |
| ss_cold | 10 ns | 34.915 | 38.23 | 0 | 1.0558 | 1.1382 | 0 |
| ss_cold | 20 ns | 35.244 | 38.501 | 0 | 1.0553 | 1.1379 | 0 |
| ff_hot | 5 ns | 33.091 | 31.095 | 0 | 0.90617 | 1.0308 | 0 |
| ff_hot | 10 ns | 33.147 | 31.314 | 0 | 0.90963 | 1.0297 | 0 |
| ff_hot | 20 ns | 34.013 | 32.224 | 0 | 0.91729 | 1.0319 | 0 |
