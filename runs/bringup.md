# Loop bring-up at typical

Each step runs the lock deck (`benches/lock.sp`) with the blocks not yet swapped
replaced by the behavioural models in `bringup/`, through `bringup/compose.py STEP`
(`make bringup` runs every step). Behavioural blocks: a phase-integrating DCO with a
digital code register, digital dividers and a 10 ps digital vernier TDC. The logic is
the RTL in d_cosim throughout. CPU is ngspice's user and system time for the full run,
on one thread, with other simulations running beside it. Figures are from
`measure/lock.py` on the run's waveforms (schematic, typical corner).

| step | transistor blocks | command | locked | initial error | settled at cycle | final error | CPU |
|---|---|---|---|---|---|---|---|
| 0 | none | `python bringup/compose.py 0` | 1 | 52.5 ps | 23 | 6.3 ps | 9 s |
| 1 | bias | `python bringup/compose.py 1` | 1 | 52.5 ps | 23 | 6.3 ps | 57 s |
| 2 | bias, reference buffer and retiming flop | `python bringup/compose.py 2` | 1 | 50.9 ps | 12 | 6.5 ps | 124 s |
