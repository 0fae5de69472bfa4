# Measured CPU of the benches

Every figure is ngspice's CPU on one thread at the typical corner unless a
corner is named, measured on this project's 8-core machine while other
simulations ran beside it (between two and seven at a time), so the times are
slower than on an idle machine by an amount that was not measured.

## Device evaluation

| deck | transistors | time points | iterations | CPU | per transistor and iteration |
|---|---|---|---|---|---|
| ring of 251 kit inverters, 5 ns | 502 | 1008 | 3308 | 15 to 17 s (28 s with seven runs beside it) | 9 to 10 µs |
| whole transistor loop, first 2 ns (`build/bringup/prof`), SPARSE | 1184 | 468 | 1681 | 113 s, of which 80 s device evaluation | 40 µs |
| closed-loop deck with the register in the cosim wrapper, 20 ns, KLU | 671 | 4061 | 15610 | 77 s, of which 56 s device evaluation in the transient | 5.3 µs |
| lock bench, 262 ns, KLU, alone but for up to three other runs | 671 | 52921 | 203810 | 773 s, of which 692 s device evaluation | 5.1 µs |

The device budgets assumed about 3 µs a PSP evaluation. The kit's MOS subcircuits give
each instance its own model card, and the measured cost grows with the number
of runs sharing the machine.

## Signoff benches

Loaded CPU a corner, each from `signoff sim signoff/rodclk.toml BENCH --corner C
--samples 0` on 2026-12-22 with four to seven other simulations on the 8-core
machine (load average 4 to 7), as recorded in the run files named. Budgets are
loaded CPU a corner, and each `minutes` setting is about twice the loaded time.

| bench | simulated | tt | ss | ff | budget | minutes | record |
|---|---|---|---|---|---|---|---|
| dco | 103 ns of code segments with the code register, 6 ns at a pushed supply, 6 ns 10 K warmer | 228 s | 221 s | 226 s | 5 min | 30 (default) | `runs/blocks.md` |
| dco, 5 mismatch samples at tt | the same segments on the bank-inverter form (`benches/dco_banks.sp`) | 90 to 97 s a sample (384 to 429 s on the register form), load 2 to 5 | | | | | runs DB and DA below |
| tdc | each corner's own window of conversions through the loop's drivers on a 6 ns cycle, 5 ps maximum step | 274 s (204 s at load 3 to 4) | 283 s at load 6.8, 336 s at load 5 to 5.7 | 196 s | 5 min | 30 (default) | `runs/blocks.md` |
| tdc, 5 mismatch samples at tt | as above | 189 to 227 s a sample | | | | | `runs/blocks.md` |
| divider | 31 ns twice, at the fixed drive and at the reduced swing, 8 ps maximum step | 170 s | 174 s | 216 s | 5 min | 30 (default) | `runs/blocks.md` |
| bias | four supply and enable cases | 24 s | 18 s | 19 s | | 30 (default) | `runs/blocks.md` (fault bias_startup_label, same deck) |
| lock | 333 ns, 41 reference cycles, with the reference dither and the resume gears | 920 s at load 4 to 6.2 (987 s and 1261 s at tracking gains) | | | 20 min | 42 | `runs/lock.md` |
| model | block extraction, then the model | 325 s before the extraction cut; 214 s after it at load 1.6 | 273 s | 298 s | 5 min | 12 | `runs/model.md` |
| loop | extraction and model, then the two-run form: a step run through the first resume gear at a 5 ps step and a run started in lock at 2.5 ps | about 1807 s (step run 850 s, run in lock 742 s) | about 1542 s (714 s, 643 s) | about 1708 s (830 s, 685 s) | 30 min | 76 | `runs/loop.md`, runs N to S |
| spur | 8 reference cycles, switching and still, with the reference dither cell and the filter's dithered fine-code pattern | 1074 s at load 6 to 8.5 | 1022 s | 1036 s | 15 min | 37 | `runs/spur.md` |
| output_pattern, outside signoff (`measure/pattern.py`) | four reference periods of the analog top at lock codes | 223 s | 219 s | 251 s | | | `runs/pattern.md` |
| tank_load, outside signoff (`benches/tank_load.sp`) | the two dividers on an ideal sinusoidal drive, 3 ns of settling and 32 tank periods at a 2.5 ps step | 20.2 s | 19.9 s | 20.7 s | | | `runs/tank_load.md`, load about 6.5 |
| output_supply, outside signoff (`measure/pattern.py step`) | the output path on an ideal tank with a supply step | 16 to 19 s | 10 to 11 s | 11 to 12 s | | | `runs/pattern.md` |
| logic | cocotb cases and the reset test in Icarus | 120 to 160 s | | | | 30 (default) | |
| standby, outside signoff (`make standby`) | 470 ns of the closed loop with the sequencer, from lock through 40 ns of standby and the 64 ns amplitude wait to 33 conversions after the wake-up, 5 ps maximum step; its first 2 ns (`make standby standby_stop=2n`) took 21.1 s, 6.55 s of it the transient, and gave an estimate of about 1300 s | 1664 s at load 0.6 to 4 (ngspice's transient 1646 s); 2533 s for 690 ns beside a flow run on four threads (run 2) | | | | | `runs/standby.md`, runs 1 and 2 |

Over budget: the model bench at tt (325 s against 300 s; its block
extraction alone takes about 198 s on an idle machine and 312 s loaded; the
extraction cut of `runs/model.md` saves about 5 % of it, so about 310 s
loaded, an estimate) and
the tdc bench at ss when the load beside it is light (336 s at a load of 5 to
5.7, 283 s at 6.8), because the CPU a time point varies with the mix of runs
beside it (4.6 to 8 ms a point over the day). The time points of the tdc
bench fell to 0.756 of the 8 ns sweep's at every corner, and the divider
bench's to 0.65 with an 8 ps maximum step. The dco bench's mismatch
samples run the bank-inverter form of its deck (90 to 97 s a sample against
384 to 429 s on the register form, runs DA and DB below), and its run at each
corner keeps the register on the DCO's supply. The loop bench in its two-run form is at its 30 minutes at tt (about 1807 s at
load 4 to 6.2) and under it at ss and ff, and the lock bench with the resume
gears is under its 20 minutes (920 s). The spur bench with the dither cell
and its pattern (1022 to 1074 s at load 6 to 8.5) is over its 15 minutes. The loop bench's
figures are the whole command, extraction and model included, each run in its
own copy of the tree with other simulations beside it. A single run through the 121 conversions of the resume gears would take about
100 CPU minutes a corner, so the loop bench uses the two-run form of the design
review's F8 at every corner (`runs/loop.md`). The 200-point check of dj_ps at
tt, on the earlier single run at tracking gains, took 3030 s outside CI, and on
the two-run form the runs in lock at 200 points took 946 and 1158 s (runs T and U)
at load 1.2 to 2.6, with the whole command 1957 and 2306 s of user and system time.

### Runs of 2026-12-23 evening

Loaded CPU of the benches as they stand after the tank's balance, from
`signoff sim signoff/rodclk.toml BENCH --corner C --samples 0` (or
`--samples 5`) with one to seven other simulations beside them, as recorded
in the run files named:

| bench | tt | ss | ff | record |
|---|---|---|---|---|
| dco (dividers on the tank, enabled after the operating point), ngspice analysis | 332 s (352 s enabled at the start) | | | `runs/blocks.md` |
| dco, 5 mismatch samples on the bank-inverter form | 123 to 131 s a sample | | | `runs/blocks.md` |
| divider at the tank's common mode, user time of signoff sim | 682 s | 643 s | 706 s | `runs/blocks.md` |
| tank_load | about 23 s | about 23 s | about 23 s | `runs/tank_load.md` |
| lock, ngspice analysis | 1062 s | | | `runs/lock.md` |
| loop, whole command (runs Y, Z, AA) | 1721 s | 1548 s | 1838 s | `runs/loop.md` |

### Runs of 2026-12-24

The divider bench of `signoff/rodclk_divider.toml` on the extracted cells of
the drawn block, from `signoff sim signoff/rodclk_divider.toml divider
--corner C --samples 0 -j 1` with three to six other simulations beside it
(`runs/blocks.md`, "Drawn divider block"):

| bench | tt | ss | ff |
|---|---|---|---|
| divider on the extracted block (drawing 2), ngspice's elapsed time over both runs | 418 s (operating point from the transient) | 389 s | 432 s |
| the same on the schematics, CI run of c72d0c9 | 371 s | 346 s | 384 s |

The parasitic capacitors of the three cells and the load beside the runs
cost 5 to 12 % together; drawing 1 took 398, 353 and 405 s with fewer runs
beside it. DRC, LVS and extraction of the three cells take about 10 s
together, and `make layout` about 5 s. The configuration adds its divider
bench at three corners, about 20 CPU minutes, to `make test`.

### Runs of 2026-12-25

ngspice's analysis time of `signoff sim signoff/rodclk.toml BENCH --corner C
--samples 0 -j 1`, and the logic bench's CPU in its simulations, with two to
six other runs beside them (the three dco runs together, then the tdc runs
beside `make flow` on four threads), as recorded in the run files named:

| bench | tt | ss | ff | record |
|---|---|---|---|---|
| dco | 389 s | 351 s | 401 s | `runs/calibration.md` |
| tdc, with arrival_margin_ns | 240 s | 272 s | 177 s | `runs/blocks.md`, "Word arrival" |
| logic, 21 cases and the reset test | 140 s (1 min 57 s elapsed) | | | `runs/calibration.md`, run 4 |

## Loop bring-up

| step | transistor blocks | transistors | CPU of the 392 ns run |
|---|---|---|---|
| 0 | none | 0 | 14 s |
| 1 | bias | 19 | 57 s |
| 2 | bias, reference | 38 | 124 s |
| 3 | bias, reference, TDC | 388 | 1162 s |
| 5 | every block | 1184 | 5902 s (wake-up gears), 5889 s (tracking gains) |

Steps 1 to 2 ran with an ideal supply, steps 3 and 5 through the supply
network of `benches/supply.sp`.

## Device counts against their budgets

| block | transistors | budget |
|---|---|---|
| DCO with banks (`dco_tank`) | 72 transistors and 25 kit capacitors and resistors | 150 |
| code register and decoder (dco bench at each corner) | 536 in 38 kit cells | |
| bank drivers of the dco bench's mismatch samples | 48 in 24 kit inverters | |
| TDC with its stop drivers and 12 logic-input loads | 358 | 400 |
| loop divider (with the div4 inverter) and output divider | 78, 77 | |
| output buffer, reference buffer, retiming flop, bias | 10, 4, 15, 19 | |
| bank drivers of the closed-loop decks | 48 in 24 kit inverters | |
| closed-loop deck | 681 transistors, and 37 kit capacitors and resistors with the supply network | 700 |

`tests/test_device_budget.py` counts them from the netlists and holds the
budgets.

## Whole CI run

`.ci/run` on a fresh clone of commit 85955a1 with an empty HOME
(2026-12-25, 10:15 to 11:11 UTC, nothing else on the machine; the same
sources as the commit that records it, less this record and the ci_cpu
reason) took 55 minutes 50 s and 19,018 s of user CPU, 317 minutes, and
107 s of system time: pytest 500 passed, `signoff/rodclk.toml` SIGNOFF OPEN
(spec 30 of 37 items passed in 2312 s, every miss a row of
`signoff/pending`, faults 3 of 3 in 434 s) and `signoff/rodclk_divider.toml`
SIGNOFF OPEN (DRC, LVS and extraction passed, spec 531 s with divider_drawn
open as listed, its fault caught). Every row's figure equals the README's.
ngspice's analysis time summed over each bench's run logs, with up to eight
runs side by side:

| bench | tt | ss | ff | samples | whole bench |
|---|---|---|---|---|---|
| loop | 1964 s | 1751 s | 2112 s | | 5827 s |
| spur | 932 s | 860 s | 935 s | | 2727 s |
| dco | 462 s | 438 s | 482 s | 5 at tt, 163 to 188 s | 2256 s |
| tdc | 262 s | 343 s | 214 s | 5 at tt, 247 to 266 s | 2094 s |
| lock | 1116 s | | | | 1116 s |
| divider | 250 s | 228 s | 268 s | | 746 s |
| model | 237 s | 199 s | 210 s | | 646 s |
| tank_load | 18 s | 13 s | 13 s | | 44 s |
| logic (Icarus, its own figure) | 143 s | | | | 143 s |

`.ci/run` on a fresh clone of commit 890bfdc with an empty HOME (2026-12-24
18:22 to 19:17 UTC, the same sources as the commit that records it, less
two figures and one sentence of the docs) took 55 minutes 8 s and 17,931 s
of user CPU, 299 minutes, with no other run on the machine: pytest 484
passed, `signoff/rodclk.toml` SIGNOFF OPEN (spec 29 of 36 items passed in
2085 s, every miss a row of `signoff/pending`, faults 3 of 3) and
`signoff/rodclk_divider.toml` SIGNOFF OPEN (divider_drawn open as listed,
DRC, LVS, extraction and its fault passed).

`.ci/run` on a fresh clone of the sources that first carried the logic
flow, the crossings and the long sweeps (2026-12-24, empty HOME; the same
sources as the commit that records it, less a fix to the report reader of
`flow/run.py` and one line of `runs/flow.md`) took 44 minutes 11 s and
14,793 s of user CPU, 247 minutes: both configurations SIGNOFF OPEN with the
row figures of the run of 8ebe063.

`.ci/run` on a fresh clone of commit ef2cb61 with an empty HOME (2026-12-24,
the same sources as commit 8ebe063 with records only changed) took 58
minutes 3 s (330 minutes of user CPU): both configurations SIGNOFF OPEN with
the same figures as the run of 8ebe063 below, and the spec check of
`signoff/rodclk.toml` 2405 s against 1873 s. The 66 added CPU minutes for
the same sources are the machine's variance between runs, which was not
measured further, and the wall time came within 2 minutes of the 60 allowed.

`.ci/run` on a fresh clone of commit 8ebe063 with an empty HOME (2026-12-24,
03:49 to 04:36 UTC, nothing else on the machine) took 47 minutes 20 s
(15,815 s of user CPU, 264 minutes, and 89 s of system time): pytest 430
passed, then `signoff/rodclk.toml` (spec 1873 s, faults 394 s, SIGNOFF OPEN
with every row's figure equal to the run of c72d0c9) and
`signoff/rodclk_divider.toml` (DRC, LVS and extraction 8 s, spec 513 s,
faults 2 s, SIGNOFF OPEN with divider_drawn on the pending list). The drawn
block's divider bench took 512, 461 and 511 s at tt, ss and ff, with its
three corners alone on the machine. The benches of `signoff/rodclk.toml` took
5 to 18 % more CPU than in the run of c72d0c9 for the same figures (loop
4778 s, spur 2345 s, dco 1699 s, tdc 1693 s, divider 1303 s, lock 929 s,
model 651 s), so about 20 of the 42 added minutes are the new configuration
and the rest the machine.

`.ci/run` on a fresh clone of commit 3c25eca with an empty HOME (2026-12-23,
22:57 to 23:35 UTC, nothing else on the 8-core machine) took 37 minutes 24 s
(13,811 s of user CPU, 230 minutes, and 80 s of system time): pytest on every
core 24 s (430 passed), the spec check 1805 s and the faults 388 s. It ended
SIGNOFF OPEN, every failed item on the pending list (divider_ratio,
divider_glitch and divider_supply_margin at ss, the four flow rows and the
goal power_total_mw), and each of the three faults caught. signoff started
the loop, spur and lock benches first, then the model bench, then the dco,
tdc, divider, bias, logic and tank_load benches as slots freed. Every row's
figure equals the runs recorded in `runs/` for the loop, model, lock, logic,
tdc and tank_load benches; the dco rows at ss and ff, the divider's glitches
at ss and its margin at tt (125 mV against 100) and the spur are that run's
own, and the README gives them with its name.

`.ci/run` on a fresh clone of commit c72d0c9 with an empty HOME (2026-12-23,
nothing else on the machine) took 35 minutes 44 s (13,342 s of user CPU,
222 minutes): pytest 430 passed, the spec check 1733 s and the faults 362 s,
SIGNOFF OPEN with the same figures as the run of 3c25eca. ngspice's elapsed
time of each bench, summed over its run folders, with up to eight runs side
by side:

| bench | tt | ss | ff | samples | whole bench |
|---|---|---|---|---|---|
| loop (block decks, step run and its short runs, run in lock and its short run) | 1506 s | 1343 s | 1636 s | | 4485 s |
| spur (switching and still) | 776 s | 739 s | 785 s | | 2300 s |
| dco | 325 s | 299 s | 326 s | 5 at tt, 122 to 130 s | 1578 s |
| tdc | 195 s | 231 s | 143 s | 5 at tt, 178 to 190 s | 1492 s |
| divider (both runs) | 371 s | 346 s | 384 s | | 1101 s |
| lock | 909 s | | | | 909 s |
| model (block decks with the tank's loads) | 220 s | 220 s | 194 s | | 634 s |
| tank_load | 10 s | 11 s | 10 s | | 31 s |
| fault dco_tail_length (the model bench at every corner) | | | | | 571 s |

ngspice takes 13,101 s of the 13,342 s. In the loop bench at tt the step run
took 723 s, the run in lock 429 s, their short runs 60 and 84 s, the supply's
operating point 33 s and the block decks 176 s, of which 133 s are the five
TDC passes. Device evaluation is 92 % of a closed-loop transient (655 of 711 s
in the step run at tt), at 3.9 Newton iterations a time point (3.2 in the run
in lock, 3.6 in the spur bench, 2.7 in the tdc bench).

`.ci/run` on a fresh clone of commit 75fae0f (the dividers on the dco and
spur benches' tank, the divider bench at the tank's common mode, the dco
samples on the bank-inverter form and the loop bench without its noise
decks) took 4403 s, 73 minutes, on 8 cores, over the 60 allowed: pytest
231 s (426 passed), the spec check 3486 s and the faults 632 s. Its user CPU
was not recorded. It ended SIGNOFF FAIL: model_match read 22.08 % at ff, and
two dco mismatch samples at tt gave no figure (`doc/failures.rst`, "Block
extraction on an unloaded tank" and "Dividers enabled at the dco bench's
operating point"). The configuration then listed the loop and spur benches,
the longest runs, last. They now stand first in `signoff/rodclk.toml` (loop,
spur, lock, dco, divider, tdc, model, tank_load, bias, logic), so that they
start at once if signoff takes the benches in the listed order, which its
help does not state; and pytest runs on every core (`pytest -n auto`,
pytest-xdist): 43 s against 102 s for the 428 cases here with two to three
simulations beside it.


`.ci/run` on a fresh clone of commit 8eeff49 with an empty HOME (2026-12-23,
05:47 to 06:33 UTC) took 46 minutes 0 s (279 minutes of user CPU): pytest
135 s (410 passed), the spec check 2134 s and the faults 458 s. It ended
SIGNOFF OPEN, every failed item on the pending list (det_jitter at ss,
divider_ratio and divider_glitch at ss, the four flow rows and the goal
power_total_mw), each of the three faults caught, and every row's worst
figure equal to the runs recorded in `runs/` (lock_typical 1 with the first
error at 52.27 ps). CPU of each bench in that run, read from its run folder,
with up to eight runs side by side:

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| lock, ngspice analysis | 1170 s | | | 20 min |
| loop: block decks, step run, run in lock (each with its short runs) | 227 + 1162 + 724 = 2113 s | 204 + 932 + 721 = 1857 s | 209 + 1133 + 733 = 2075 s | 30 min |
| spur: switching and still runs | 351 + 343 = 694 s | 347 + 316 = 663 s | 352 + 311 = 662 s | 15 min |
| model: block decks and Python | 237 + 12 s | 190 + 9 s | 204 + 11 s | 5 min |
| dco, ngspice analysis | 341 s (samples 338 to 377 s) | 343 s | 336 s | 5 min |
| tdc, ngspice analysis | 270 s (samples 228 to 284 s) | 311 s | 220 s | 5 min |
| divider, ngspice's elapsed time over both runs (analysis of the second run alone) | 249 s (124 s) | 216 s (107 s) | 229 s (120 s) | 5 min |

At that load the loop bench is over its 30 minutes at every corner (35.2,
31.0 and 34.6 minutes; its `minutes` of 76 leaves the longest 2.2 times its
time), the dco bench over its 5 minutes at every corner and the tdc bench at
ss, and the lock bench just under its 20 minutes. The spur and model benches
are under their budgets there, although the spur bench ran over 15 minutes in
the signoff sim runs of `runs/spur.md`.

`.ci/run` on a fresh clone with an empty HOME (commit b9112bd) took 32
minutes 17 s from start to the verdict (214 minutes of user CPU): set-up,
netlists and the logic about 2 minutes, pytest 99 s (343 passed), then
`signoff run` with the spec check in 1590 s and the two faults in 223 s.
The worst figure of every row matched the runs recorded in `runs/`, except
dco_overlap_mismatch, whose samples were recorded on the dco deck's inverter
variant (46.63 there against 46.83 % here). In that run the lock deck took
783 s of ngspice time and the loop decks 1245, 1150 and 1132 s at tt, ss
and ff, with up to eight runs side by side. The verdict was
SIGNOFF FAIL on the faults check alone, because relock_drift, which the
dco_tail_length fault aims at, already fails at ff; that fault is now listed
in `signoff/pending`. The next run (commit 1e01a4b), with that row added,
took 33 minutes 22 s (226 minutes of user CPU; spec check 1668 s, faults
221 s) and ended SIGNOFF OPEN, every failed item on the pending list.

`.ci/run` on a fresh clone with an empty HOME of the sources that first held
the reference dither in the lock and loop decks and three faults,
took 43 minutes 24 s (266 minutes of user CPU): pytest 123 s (365 passed),
the spec check 2058 s and the faults 396 s. It ended SIGNOFF OPEN, every
failed item on the pending list, and each of the three faults caught
(bias_startup_label by bias_start at tt and ff, logic_proportional_sign by
logic_bench, dco_tail_length by relock_drift at 8 µs at every corner). The
lock deck took 1129 s of ngspice analysis time and the loop decks 1643, 1553
and 1557 s at tt, ss and ff, with up to eight runs side by side. Every row's
worst figure matched the runs recorded in `runs/`.

The run before the loop, spur and model benches (commit 5995d31) took 23
minutes: set-up, netlists and the logic about 1 minute,
pytest 33 s (75 passed), then `signoff run` 1327 s for the benches. signoff
ran the lock bench beside the dco bench (three corners and five samples), then
beside the tdc bench, then the divider and bias benches, up to eight runs at a
time. The ngspice analysis time of the lock run there was 868 s, and the run
folders give about 200 to 210 s a run for dco, 600 s for tdc, 170 to 180 s for
divider and 14 s for bias, from the deck's start to the end of its log.

The earlier run (commit 8daa175, before the register moved into the cosim
wrapper) took 47 minutes, of which the lock bench used its whole 30-minute
limit alone at the end.

## Cuts to the whole run

The whole of `make test` must fit 180 CPU minutes, with room for about 30
more to come (a drawn divider block simulated once a corner and the flow of
the logic). The clean-clone run of commit 8eeff49 above took 279. Each cut
below keeps every figure that a row reads. It was measured at tt, before on a
copy of commit 68a5bc8 and after on the working tree with the cut, each with
`build/venv/bin` first on the PATH and under `/usr/bin/time`, on 2026-12-23
between 12:48 and 14:18 UTC with two of these runs and up to four other
simulations on the machine (load average 1.7 to 5.2). CPU of a deck is
ngspice's total analysis time from its log.

### dco mismatch samples on the bank-inverter form

The dco bench is the command `python3 measure/dco.py run`. It writes
`benches/dco.sp` with the corner's header and cells in front, runs it and
passes ngspice's log through its own output, where signoff reads the errors,
then measures the tables. A mismatch sample (`SIGNOFF_SEED` set) replaces the
`dco` instance by `dco_banks` of `benches/dco_banks.sp`: the same tank with
one kit inverter on each of the 24 bank lines, and the code register and
decoder as XSPICE gates of the same logic, loading on the falling edge of
CKR. Its lines move 0.36 to 0.51 ns after CKR falls in sample 1, the kit
register's 0.37 to 0.73 ns. The corner's own run keeps the kit register and
decoder on the DCO's supply. The instances stand in the same order, so a sample draws the
same mismatch for the bias and the tank on both forms (cover_mhz follows
sample by sample, within 1.2 %). The XSPICE gates set trtol to 1 for the
whole deck, which adds 1.8 % of time points (24,064 against 23,643 in
sample 1). As a command the bench is no longer checked by signoff for the
deck's warnings, its temperature and its use of `{vdd}`, the checks that
signoff makes of a plain deck only.

Run DA: `signoff sim signoff/rodclk.toml dco --corner tt --samples 5 -j 2` on
commit 68a5bc8, the plain deck with the register in every run. Run DB: the
same command on the command bench. A first DB run stopped in four of five
samples, because the XSPICE flops took their default 1 ns output delay
(`doc/failures.rst`), and is not counted.

| figure | run | tt | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|---|---|
| overlap_pct | DA | 47.3487 | 47.5484 | 47.3603 | 46.8271 | 47.0704 | 47.5486 |
| overlap_pct | DB | 47.3487 | 47.8344 | 47.5413 | 47.0624 | 47.1330 | 47.2219 |
| change | | none | +0.60 % | +0.38 % | +0.50 % | +0.13 % | −0.69 % |
| cover_mhz | DA | 14.3119 | 13.7848 | 12.983 | 10.9807 | 12.0005 | 13.5804 |
| cover_mhz | DB | 14.3119 | 13.9386 | 13.0442 | 11.0268 | 12.1066 | 13.7323 |
| fine_step_khz | DA | 355.962 | 449.228 | 409.441 | 423.165 | 358.615 | 392.343 |
| fine_step_khz | DB | 355.962 | 448.131 | 420.067 | 459.313 | 365.811 | 416.422 |
| ngspice CPU | DA | 397.5 s | 394.0 s | 390.4 s | 383.8 s | 419.8 s | 428.9 s |
| ngspice CPU | DB | 411.9 s | 90.0 s | 91.7 s | 90.0 s | 92.3 s | 97.4 s |

The tolerance held is 1.5 % on each sample's overlap_pct, the bound recorded
for the first inverter variant (`runs/blocks.md`), and no change at all at the
corner's own run: all 18 figures that the tt run prints are the same in DA
and DB to the printed digit. dco_overlap_mismatch reads 47.0624 % at worst
(sample 3) against 46.8271 % (sample 3). fine_step_khz moves by up to 8.5 %
in a sample, where no row reads it (dco_fine_step has no samples). The whole
command took 2425 s of user time in DA and 883 s in DB.

### Loop bench without the phase-noise decks and the model's figures

The loop bench's rows (lock_corners, lock_count, lock_sign, model_match,
det_jitter, power) read the step run and the run in lock alone, and those
take the lock codes, fine gain, band step, TDC step and boundary of the block
extraction but no noise figure. `model/bench.py loop` now runs the block
extraction without the DCO's impulse-sensitivity and noise decks
(`blocks.extract(noise=False)`), and no longer computes or prints the
model's figures or plots the phase noise, which the model bench makes at the
same corner. The model bench is unchanged.

Run LA: `signoff sim signoff/rodclk.toml loop --corner tt --samples 0` on
commit 68a5bc8. Run LB: the same command on the working tree, at the same
time as LA.

| figure | LA | LB |
|---|---|---|
| settled, count_ok, sign_ok | 1, 1, 1 | 1, 1, 1 |
| model_error_pct | 9.0486 | 9.0486 |
| dj_ps | 1.7473 | 1.7473 |
| power_mw | 6.0633 | 6.0633 |
| initial_error_ps, handover_phase_ps, handover_code | 52.52, −0.81702, 0.1 | 52.52, −0.81702, 0.1 |
| block figures that the runs take (band, fine code, lock frequency, fine gain, band step, slope, TDC step and boundary) | | the same to every digit of `blocks.json` |
| time points, step run and run in lock | 52,733 and 40,556 | 52,733 and 40,556 |
| block decks | 355.9 s (ISF 69.9 s, noise 16.7 s, reference noise 1.1 s) | 280.2 s |
| step run and its short runs | 1534.6 s | 1497.0 s |
| run in lock and its short run | 1014.8 s | 1024.3 s |
| Python (`python_cpu_s`) | 22.5 s | 1.4 s |
| whole command, user time | 2919.9 s | 2801.4 s |

The tolerance held is no change: every figure that the bench printed in both
runs is the same to the printed digit. The transistor runs gave the same time
points, and their CPU moved by 1 to 2.5 % with the load beside them.

At tt each of the four transistor runs solves its own operating point by
source stepping (31 to 37 s each, after the supply's SPARSE operating point
of 41.6 s and a failed KLU attempt of about 23 s), about 200 s of the bench.
That repetition was not cut, since the four runs hold different codes and the
start state would need a proof run at every corner.

### Estimated saving in a whole run

The CI run above ran every deck 0.64 to 0.86 times as long as these runs did
(dco at tt 341 s against 398 to 412 s, the loop's block decks 227 s against
356 s), so its own sample and deck times are scaled by each cut's measured
share:

| cut | arithmetic | CPU minutes |
|---|---|---|
| dco samples | five samples of 338 to 377 s in CI, taken as 357 s, each cut to 0.229 of it (92.3 s against 403.4 s, the means of DB and DA): 5 × 357 × (1 − 0.229) = 1376 s | 22.9 |
| loop bench | 87.7 s of noise decks a corner × 0.64 = 56 s at each of three corners, and the model's Python of 12, 9 and 11 s in CI: 3 × 56 + 32 = 200 s | 3.3 |
| together | | 26.2 |

The whole run would then take about 279 − 26 = 253 CPU minutes, and about 283
with the 30 minutes to come, still over the 180 allowed. Neither cut touches
the faults, whose reruns of the model bench at every corner (about 11 CPU
minutes, as the bench's 663 s over three corners in that run) are unchanged.

### Benches sharing the block extraction and the step run (withdrawn)

The loop, lock and model benches of one run repeat work: at each corner the
loop and model benches run the same DCO and TDC decks (176 s a corner in the
run of c72d0c9), and at tt the lock bench runs the same closed loop from
preset codes with a 50 ps error as the loop bench's step run. A module kept
each such result once in the run's output folder, keyed by the corner's
header, the cells' netlist and the run's presets, with a file lock so that
the second bench read what the first simulated; the lock bench became the
step run at tt judged by `measure/lock.py`, and the step run held lock for
the lock bench's 16 cycles at every corner. The estimate was 909 s for the
lock bench and 528 s for the model bench's decks, less about 330 s for the
longer hold, about 18 CPU minutes in all, so about 204 CPU minutes for the
whole run. Its first runs were stopped and the module withdrawn, because benches
share no results and nothing writes a cache (`../shared/kit-and-tools.md`):
each run starts from the netlists and the corner's header.

### Numerical tolerances

Twelve nanoseconds of the spur bench at tt (the switching deck of the CI run
of c72d0c9, `.csparam length=12e-9`, three runs side by side) took 9,465
Newton iterations over 2,620 time points with the default tolerances, 9,111
(−3.7 %) with `reltol=2e-3`, and 8,760 (−7.4 %) with `abstol=1e-10
vntol=1e-5`. The tolerances stay at their defaults, since a saving of 4 to
7 % would need every row rerun at every corner to show that no figure moved.

### Where the 180 minutes stand

Three cuts are recorded: the dco samples on the bank-inverter form with the
loop bench without its noise decks (above, about 26 CPU minutes), the order
of the benches and pytest on every core (wall time, not CPU), and the shared
results (withdrawn). The whole run took 222 CPU minutes at c72d0c9 and,
with the drawn divider block's configuration and the machine's variance
between runs, 317 at 85955a1. What is left is the transistor runs
themselves: in the run of 85955a1 the loop bench's two runs at every corner
with their block decks (97 minutes of ngspice analysis), the spur bench's
switching and still runs (45), the lock run (19), and the dco and tdc
benches with their samples (72). The
transistor settling at every corner could be replaced by the specification's
form with a behavioural oscillator and dividers, which would save about 30
minutes, but that trades the transistor step run of the design review's F8
for a weaker check, so it is not done. `ci_cpu` stays in `signoff/pending`
with this figure.


## Crossings

User and system time of `signoff sim` for each run of `make -j3 crossings`
(`runs/crossings.md`), from `/usr/bin/time`, on 2026-12-24 with four to six
other simulations beside them (load average 7 to 9.6). A run that ended
without a figure is marked.

| bench | ss_cold | ff_hot | ss_bcs | ff_wcs | together |
|---|---|---|---|---|---|
| dco | 20.7 s (no operating point) | 338.1 s | 319.1 s | 347.8 s | 1025.7 s |
| tdc | 253.6 s (no figure) | 237.2 s | 258.4 s | 152.4 s | 901.6 s |
| divider (both runs) | not run | 431.2 s | 154.5 s (no operating point) | 448.7 s | 1034.4 s |
| bias | 16.7 s | 16.2 s | 16.8 s | 15.8 s | 65.5 s |
| tank_load | 11.7 s | 11.7 s | 11.7 s | 11.7 s | 46.8 s |

The target's runs took 3074 s, about 51 CPU minutes. The diagnoses of
`runs/crossings.md` took 2193 s more: the dco at ss_cold from a 2 ns and a
20 ns transient start (301.6 and 369.5 s) and with SPARSE (stopped after
about 60 s), the tdc at ss_cold with a wider window (275.7 s), the divider at
ss_bcs from a transient start (401.2 s) and at ss_cold at the ss corner's
drive (394.3 s, and 390.7 s from a transient start). The operating points
that compared the divider deck's values at tt, ss and ff before and after its
crossing parameters took about 280 s, and the search for an operating point
at the two failing crossings about 940 s.
## Long sweeps

User and system time of each make target under `/usr/bin/time`, signoff and
the summary included, on 2026-12-24 (`runs/mismatch.md`, `runs/loop.md` run
AB). ngspice's logged analysis time is given beside it, and under this load
it is nearer wall time than CPU.

| target | runs | user and system time | a run on average | ngspice analysis time a sample | elapsed | ngspice runs on the machine, load |
|---|---|---|---|---|---|---|
| `make sweep_dco` (-j 2) | nominal and 50 mismatch samples at tt | 7280 s | 143 s | 113.7 to 217.2 s, mean 151.6 s (nominal 425.5 s) | 68 min | 3 to 8, load 4.3 to 10.9 |
| `make sweep_tdc` (-j 2) | nominal and 50 mismatch samples at tt | 10149 s | 199 s | 170.9 to 286.2 s, mean 212.3 s (nominal 248.3 s) | 92 min | 2 to 8, load 4.1 to 10.9 |
| `make sweep_loop` | the loop bench at tt, its run in lock at 1.25 ps | 1764 s | | the bench's own CPU figures: run in lock 899 s, step run 723 s, block decks 136 s | 29 min | up to 3, load 2.8 to 5.4 |

The three targets took 19,193 s, about 320 CPU minutes.

## Logic flow

`make flow` (`flow/run.py`, the kit's OpenROAD flow, `runs/flow.md`, run F3)
on 2026-12-24 with four threads took 30 minutes 49 s and 95 CPU minutes
(5,443 s user, 238 s system): synthesis 57 s, floorplan 27 s, placement
132 s, clock tree about 200 s, global route 712 s, detailed route 3,906 s and
the reports 86 s. Before the tracks were put on the cells' grid (run F2) the
route had used over 88 CPU minutes by its third iteration. The flow is not a
bench of `signoff/rodclk.toml` until it fits the CPU that CI allows.

Runs F4 to F6 of `runs/flow.md`, four threads each: F4 (`make flow`) 29 min
59 s wall and 5,318 s user, F5 39 min 33 s and 6,789 s, F6 42 min 8 s and
7,983 s, the last two beside other runs. The hierarchical synthesis of F4 to
F6 takes about 70 s of the total. Run F7 (2026-12-25, the TDC word at 1.55 ns)
took 38 min 38 s wall and 7,223 s of user and system time, about 120 CPU
minutes, beside the tdc and logic runs of that day.
