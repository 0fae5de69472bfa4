# Reference retiming and the TDC's stop driver

Figures are from the schematic netlists. The study decks (divider, reference
flop and TDC at the lock point) drive `div32` from the divider bench's model of
one tank side at 4.000 GHz and were run with plain ngspice at each corner's
models, temperature and supply. The tdc and lock figures are from `signoff sim`.

## Where REF sits in lock

In lock REF rises where the TDC reads its code 5 to 6 boundary, so REF at the
TDC's start port lies `-boundary_ps` after DIV. The divider's delays, from the
study deck `delay.sp` (second DIV edge, steady state, stop driver of two
`ref_buffer` on DIV):

| corner | DIV2 rising edge to DIV | ripple stages c1, c2, c3, DIV | stop driver delay | boundary_ps (tdc bench) |
|---|---|---|---|---|
| tt | 518.3 ps | 128.2, 126.7, 127.0, 136.4 ps | 98.4 ps | -61.05 ps |
| ss | 735.5 ps | 191.5, 177.0, 177.5, 189.5 ps | 140.1 ps | -83.41 ps |
| ff | 378.2 ps | 94.0, 92.2, 92.4, 99.6 ps | 70.6 ps | -46.27 ps |

The /16 delay moves by 357 ps from ff to ss, and REF with it. Against the
edges of DIV2 (2 GHz) REF in lock then falls at these distances after the last
edge and before the next (edge times at the DIV2 net, with the flop still on
DIV2 as before the change, and before the flop's own decision delay):

| corner | rising DIV2: after, before | falling DIV2: after, before |
|---|---|---|
| tt | 79.1, 419.9 ps | 302.6, 197.5 ps |
| ss | 321.6, 178.1 ps | 32.3, 467.4 ps |
| ff | 424.5, 75.6 ps | 160.9, 340.3 ps |

No edge of DIV2 keeps 150 ps on both sides at all three corners. REF's
position against DIV2 moves by 345 ps over the corners, which leaves no more
than about 77 ps on each side of a 500 ps period. The rising edge fails at tt
and ff, and the falling edge at ss, where REF rises 32 ps after it and the
flop decides about 44 ps after its clock edge.

The flop is therefore clocked by `div4`, the first ripple stage's output (c1,
1 GHz) through one inverter from c1b. Its edges trail DIV by three ripple
stages and move with the corners as DIV does.

## Decision point of ref_retime

Copies of `ref_buffer` and `ref_retime`, each with its own 1 GHz clock whose
20 to 80 % edge matches that of `div4` at the corner (51.7 ps tt, 78.9 ps ss,
36.6 ps ff), with REF stepped by 6 ps across the clock edge (`flop.sp`). REF
is caught by a clock edge when it reaches the flop's ref pin no later than:

| corner | decision point after the clock edge |
|---|---|
| tt | 30.7 ± 3 ps |
| ss | 43.6 ± 3 ps |
| ff | 22.5 ± 3 ps |

## Margins in lock

The study deck `timing.sp` runs `div32`, the reference flop on `div4`, the
TDC with its stop driver, and REF from a 50 ohm source through `ref_buffer`,
placed so that REF at the start port lies `-boundary_ps` after DIV (within
5 ps of the final boundary_ps at tt and ff, 0.4 ps at ss; the margins are
corrected to the final figure). Margins are measured from REF at the flop's
pin to the decision point of the clock edges before and after it.

| corner | div4 edges against DIV | REF after the last decision point | REF before the next decision point | CKR rises after REF | CKR falls after REF falls | CKR falling to the next conversion |
|---|---|---|---|---|---|---|
| tt | -299.0, +703.3 ps | 329.4 ps | 672.9 ps | 748.8 ps | 794.0 ps | 3.207 ns |
| ss | -413.4, +589.5 ps | 453.2 ps | 549.7 ps | 649.1 ps | 713.3 ps | 3.291 ns |
| ff | -220.6, +781.1 ps | 244.4 ps | 757.3 ps | 804.2 ps | 838.5 ps | 3.163 ns |

CKR falls at the first `div4` edge after REF falls, 0.71 to 0.84 ns after it,
so the code register loads 3.16 to 3.29 ns before the next conversion, against
3.7 ns when the flop ran on DIV2.

## Stop driver

Two `ref_buffer` in parallel drive the stop line inside `tdc`. The stop line's
first stage has 4.2 um of gate on its input against 1.96 um on the start net
(the start line's first stage and the reference flop). 20 to 80 % rise times
in the loop's arrangement (`timing.sp`):

| corner | start | stop line input | DIV |
|---|---|---|---|
| tt | 23.7 ps | 29.1 ps | 70.9 ps |
| ss | 32.3 ps | 39.0 ps | 91.0 ps |
| ff | 17.7 ps | 21.8 ps | 52.4 ps |

At tt one buffer gave 34.5 ps (delay 92.6 ps) and three gave 28.4 ps (delay
106.8 ps), so the second buffer takes most of what drive can give, and a third
adds delay for 0.7 ps.

## TDC bench

`signoff sim signoff/rodclk.toml tdc --corner C --samples 0`, stop driven
through one ripple stage fed at twice the stop rate, conversions 5 ps apart.
The tt and ss runs had 45 conversions, the ff run and the mismatch run 47 (two
more at the upper end, where ff had only two saturated conversions).

| run | step_ps | range_ps | saturates | boundary_ps | settle_ns | CPU |
|---|---|---|---|---|---|---|
| tt | 9.561 | 114.73 | 1 | -61.05 | 0.837 | 375 s (47 conversions) |
| ss | 13.192 | 158.3 | 1 | -83.41 | 1.325 | 403 s |
| ff | 6.371 | 76.45 | 1 | -46.27 | 0.638 | 342 s |
| tt sample 1 | 9.559 | 114.71 | 1 | -56.70 | | 374 s |
| tt sample 2 | 8.195 | 98.34 | 1 | -61.77 | | 380 s |
| tt sample 3 | 9.102 | 109.23 | 1 | -59.83 | | 379 s |
| tt sample 4 | 9.561 | 114.73 | 1 | -56.50 | | 385 s |
| tt sample 5 | 10.009 | 120.11 | 1 | -58.14 | | 381 s |

CPU is ngspice's elapsed time on one thread (`rusage all`), the samples six at
a time. Every run is over the bench's 5-minute budget: the range lies earliest
and widest at ss (T1 near -154 ps) and ends latest at ff, so 47 conversions are
needed at 5 ps, against 55 before.

## Lock bench

`signoff sim signoff/rodclk.toml lock --corner tt` with the first reference
edge from the first DIV edge measured in a 10 ns copy of the deck (8.3078 ns),
boundary_ps -61.05 and the reference buffer's delay (135.9 ps). The working
tree held the modified `xschem/dco_fine_unit.sch` (ng=weight, 6 lines
changed) and the committed `spice/dco.sp`, and `build/rtl/loop_cosim.vvp` of
05:39.

| figure | value |
|---|---|
| locked | 0 |
| initial_error_ps | 54.47 |
| final_error_ps | 499 |
| settled_cycle | 32 (never) |
| lock flag | never set |
| step_fit_ps | 9.612 (from codes 11, 8 and 4 only) |
| lock_point_ps | -63.94 |
| CPU | 692 s |

The DIV period is 7985.1 ps from the sixth cycle, so the DCO runs at
4.0075 GHz at the retained codes against 4.00011 GHz in attempt 3 of
runs/lock.md. The TDC saturates at code 0 from the fourth conversion, the
integrator is held while it does, and the phase runs away by 14.9 ps a cycle.
A copy with the committed fine unit did not start: its operating point failed
with a time step too small, after gmin and source stepping (twice, once with
20 steps of each). In every copy gmin stepping fails and only source stepping
finds the operating point.

## Attempts

| # | deck | command | result | CPU |
|---|---|---|---|---|
| 1 | `delay.sp`, flop on DIV2, stop driver of 1, 2, 3 `ref_buffer` | `ngspice -b delay.sp` at tt, ss, ff | /16 delay 518, 736, 378 ps; DIV2 cannot keep 150 ps | 35 to 66 s each |
| 2 | `timing.sp`, flop on div4 at the lock point | `ngspice -b timing.sp` at tt, ss, ff | margins 329/673, 453/550, 244/757 ps | 56 to 70 s each |
| 3 | `flop.sp`, 17 to 20 flop copies | `ngspice -b flop.sp` at tt, ss, ff | decision 30.7, 43.6, 22.5 ps after the clock | 8 s each |
| 4 | tdc bench, 40 conversions 10 ps apart from -420 ps | `ngspice -b tdc_wide.sp` at tt, ss, ff | range found at every corner; step 9.10, 13.65, 6.37 ps | 404, 436, 432 s |
| 5 | tdc bench, final | `signoff sim ... tdc --corner tt/ss/ff --samples 0` | every row met, table above | table above |
| 6 | tdc bench, mismatch | `signoff sim ... tdc --corner tt --samples 5` | range 98.34 to 120.11 ps, all saturate | table above |
| 7 | lock deck, first 10 ns | `ngspice -b lock.sp` (scratch copy) | first DIV edge 8.3078 ns, REF 135.9 ps after the source | 35 s |
| 8 | lock bench | `signoff sim signoff/rodclk.toml lock --corner tt` | locked = 0, DCO 0.19 % fast at the retained codes | 692 s |
| 9 | lock bench with the committed fine unit | `ngspice -b run.sp` (scratch copy) | operating point failed | under 1 min |
