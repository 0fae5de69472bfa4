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
| 0 | none | `python bringup/compose.py 0` | 1 | 52.4 ps | 23 | 6.5 ps | 14 s |
| 1 | bias | `python bringup/compose.py 1` | 1 | 52.5 ps | 23 | 6.3 ps | 57 s |
| 2 | bias, reference buffer and retiming flop | `python bringup/compose.py 2` | 1 | 50.9 ps | 12 | 6.5 ps | 124 s |
| 3 | bias, reference, TDC | `python bringup/compose.py 3` | 0 (lock flag set) | 46.3 ps | 41 | 9.5 ps against a fitted step of 8.5 ps | 1162 s |
| 4 | bias, reference, TDC, DCO | `python bringup/compose.py 4` | not finished: stopped after its 14 ns start-up run showed 16 s a simulated ns | | | | |
| 5 | every block, wake-up gears (the committed `make lock`) | `python bringup/compose.py 5 gears` | 1 | 86.7 ps | 14 | 7.6 ps against a fitted step of 10.4 ps | 5902 s |
| 5 | every block, tracking gains (`WAKE_GEARS=0`) | `python bringup/compose.py 5 tracking` | 1 | 87.3 ps | 9 | 3.6 ps against a fitted step of 9.0 ps | 5889 s |

Steps 0 to 2 ran with an ideal supply, steps 3 to 5 through the supply network of
`benches/supply.sp`. The logic ran with the presets of the DCO bench at typical
(coarse 34, fine 38), α = 2 codes a TDC step and ρ = 49 × 2⁻¹², starting in the
wake-up gears (α×4 and ρ×16 for 40 cycles) except in the run labelled tracking,
which starts at the tracking gains (`WAKE_GEARS=0`).

In step 3 the loop settled from 46 ps and set its lock flag at cycle 27, and the
TDC read only codes 5 and 6 over the last 16 cycles, but the phase swung 16 ps
peak to peak around the code boundary while the first gear (α×4, ρ×16) was still
on until cycle 40. The largest error of the last 16 cycles, 9.5 ps, exceeds the
step fitted in the run (8.5 ps; the TDC bench gives 9.5 ps), so the run does not
count as locked. The behavioural divider of steps 0 to 4 reaches DIV through an
adc_bridge, which moves each edge to a time point of the 5 ps grid, so part of
that swing is the behavioural divider's own jitter. `doc/lock_step3.png`
(written by `python bringup/plot_lock.py build/bringup/step3 doc/lock_step3.png
TITLE`) shows the run. The cycle model `bringup/quantised_loop.py` (run as
`python bringup/quantised_loop.py`) gives for the largest error of the last 16
cycles, over ten noise seeds, a median of 4.5 to 6.1 ps and at worst 7.6 ps in the
wake-up gears with the preset up to 2 codes off, and 1.8 ps (worst 2.8 ps) at the
tracking gains with the preset at the lock code, but 8.8 to 10.8 ps (worst 11.3 ps)
at the tracking gains with the preset 2 codes off.

With every block on transistors the loop locks from the preset codes. Its first
reference edge was placed from the TDC bench's code boundary of 38 ps, but in the
loop the boundary of codes 5 and 6, measured from the edges at `ref` and `div`,
lies at 12 ps, so both step 5 runs started about 87 ps late, with the TDC
saturated at code 12 for the first cycles, rather than 50 ps. The wake-up gears
pull in within 14 cycles and leave a ±7 ps ringing that is still decaying when the
first gear ends at cycle 40 (`doc/lock_transient.png`). The tracking gains settle
in 9 cycles and hold the phase within 4 ps of the boundary over the last 16 cycles
(`doc/lock_transient_tracking.png`). Both plots are written by
`bringup/plot_lock.py` from the run folders. Each run took about 98 CPU minutes,
so signoff's lock bench, limited to 30 minutes, does not finish (runs/cpu.md).

## After the closed-loop deck changed

The rows above were made with the first closed-loop deck: the kit code register
and decoder on transistors, a 48-cycle run from a separate start-up run, and the
behavioural DCO with a digital code register. The deck now holds the register in
the cosim wrapper, drives the bank lines through kit inverters, starts the tank
at its amplitude and runs 32 cycles at the tracking gains (`runs/lock.md`), so
`bringup/compose.py` and the behavioural DCO (`dco_tank` in `bringup/dco.sp`,
4.000 GHz at the typical lock codes) follow it. Step 0 was run again on the new
deck: `python bringup/compose.py 0` locked (initial error 49.9 ps, settled at
cycle 14, final error 7.7 ps against a fitted step of 9.2 ps, 49 CPU s). Steps 1
to 5 were not run again; step 5 is the lock bench itself.
