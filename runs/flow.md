# Logic through the OpenROAD flow

`flow/run.py` takes `rodclk_ctrl` and every module of `rtl/` through the kit's
stock OpenROAD-flow-scripts on sg13g2_stdcell (`flow/config.mk`, read with
slang), then reads the routed block at each corner with `flow/report.tcl`:
the slow library (1.08 V, 125 °C) and the fast one (1.32 V, −40 °C) one at a
time with the extracted SPEF, and power at the typical library with the
inputs toggling at a fifth of their clocks' rates. It prints
`violations` (the detailed router's DRC count and check_antennas), the worst
setup or hold slack at each corner, and `power_mw`. `make flow` runs it into
`build/flow/flow`. It is not a bench of `signoff/rodclk.toml` yet, because
its whole run takes 30 to 42 minutes and 89 to 133 CPU minutes on four
threads (runs F3 to F7).

## Constraints

`flow/constraint.sdc` holds the clocks and the interface that the analog
blocks give the logic:

| item | value | reason |
|---|---|---|
| `ref_clk` | 8 ns | 125 MHz reference |
| `div_clk` | 7 ns | the DCO at 4.571 GHz divided by 32, above the 4.532 GHz top of the dco bench at ff |
| `pclk` | 10 ns | a 100 MHz APB host, an assumption of this flow |
| clock groups | asynchronous | every crossing has a synchroniser or a handshake |
| derate | 0.95 early, 1.05 late | the specification's 5 % |
| `q[11:0]` | input 1.55 ns after REF rises, held to the next conversion | the TDC word's latest change, 1.33 ns at ss and 1.50 ns at ss and −40 °C (tdc bench, `runs/blocks.md` and `runs/crossings.md`); 0.6 ns in runs F1 to F6 |
| `coarse`, `fine` | output 4.2 ns before the next REF rise | the code register loads on CKR falling, 4.3 ns after REF rises |
| other outputs | 2 ns | enables and status |
| APB | 3 ns in and out | 30 % of PCLK |

No path has an exception, the half-cycle paths of the loop filter included.

## Changes to the logic for the flow

Each was checked against the logic before it as written below, and the logic
bench (`signoff sim signoff/rodclk.toml logic`, 18 cases, 0 failures, 0
unknown outputs after reset) and `tests/test_rtl.py`, `tests/test_loop_control.py`
and `tests/test_cosim.py` (30 passed) were run on the result on 2026-12-24.

1. `pi_filter` forms the thirteen products of each gain as a constant of the
   code times the gain plus the gain times the dither level, where it had a
   general multiplier for every code. The change was compared outside the
   repository with the previous module in Icarus: every product of every code
   for every value of the geared ρ (2¹⁸), the geared and saturated α (2¹²) and
   every level, for the parameters of `rodclk_ctrl` (8 levels, 4 fractional
   bits of α, the exact proportional term) and of the transistor decks'
   default (1 level, 2 bits, rounded), with no difference, and 300,000 random
   cycles of the whole module with no difference in `integ` or `fine`. The
   logic fell from 20,166 to 16,477 cells in synthesis (238,988 to 202,000 µm²).
2. The dither enable of the register block is taken on the falling edge
   (`dither_on`) before it selects the level, because the filter forms its
   products from the level over the following cycle. Before, a write reached
   the products from a rising-edge flop in half a cycle, the worst path at
   the slow corner (−4.0 ns after the clock tree). Its reset value is the
   register's.
3. The six fault events are taken on the falling edge before the register
   block's rising-edge flops, so that the slip decode no longer runs in half
   a cycle (−2.3 ns in synthesis). A fault bit now sets one cycle later.
4. The band search reads the TDC's saturation from the word itself
   (`q == 0 or q == all ones`), which equals the count's 0 and 12 exactly,
   instead of from the count, so its decisions no longer wait for the count.

## Runs

| run | logic | stage reached | worst slack, slow | CPU |
|---|---|---|---|---|
| F1, 06:45 UTC, `make -f $FLOW_HOME/Makefile` on the logic before the changes | before 1 to 4 | detailed route, stopped | −4.00 ns after the clock tree (config_ref to the filter's step_q) | floorplan 567 s, clock tree 1208 s |
| F2, 07:48 UTC, `signoff sim signoff/rodclk.toml flow` | 1 to 4 | detailed route at iteration 3 with 8,987 violations after 60 minutes, stopped | −3.41 ns after the clock tree (filter.step_q to filter.fine) | route alone over 88 CPU minutes |
| F3, 09:18 UTC, `FLOW_CORES=4 signoff sim signoff/rodclk.toml flow` (the bench as it then stood) as F2 with the tracks on the cells' grid (`flow/tracks.tcl`), a global route adjustment of 0.3 and 30 % utilisation | 1 to 4 | routed and extracted: the router went from 7,349 violations after its first pass to 0 | −4.168 ns (−3.22 after the clock tree) | 30 min 49 s, 95 CPU minutes: synthesis 57 s, placement 132 s, global route 712 s, detailed route 3906 s, report 86 s |

In F1 and F2 the platform's own tracks left Metal1 and Metal2 with 65,111 and
59,520 violations at the router's first iteration, which it had not cleared by
the third. In F3 the tracks on the cells' grid took Metal1 out of the count, and the
router cleared Metal2 in its optimisation iterations.

Figures of F3 (`flow/report.tcl`, one corner loaded at a time, SPEF from the
flow's extraction):

| figure | value | row |
|---|---|---|
| routing, DRC and antenna violations | 0, 0 net and 0 pin | flow_violations met |
| slow library: setup, hold | −4.168, 0.263 ns | flow_slack_slow missed |
| fast library: setup, hold | 0.604, 0.108 ns | flow_slack_fast met |
| power at the typical library | 130.8 mW: 7.9 sequential, 114.9 combinational, 8.0 clock | logic_power missed |

The power takes every input toggling at a fifth of its clock's rate, and the
flow propagates that through the filter's products for every code, which
hold most of the combinational power. An activity from the logic bench's
waveforms was not tried. The figures before routing in the attempts below
are from the flow's own reports (`4_cts_final.rpt`).

## Attempts at the slow corner's slack (not kept)

The worst paths after the changes above are the loop filter's half cycle from
the falling edge to the rising edge: from the captured step and proportional
terms through the integrator add, the three-operand sum with the delta-sigma
accumulator and the clamp of the fine code, about 6.5 ns at the slow corner
against the 4 ns half cycle less the derate. Synthesis alone (`make -f
$FLOW_HOME/Makefile synth` and OpenSTA at the slow library, ideal clocks, no
wires) was used to compare forms of the module, outside the repository:

| attempt | change | worst slack of the module alone |
|---|---|---|
| A1 | ABC's delay target at 3 ns (`ABC_CLOCK_PERIOD_IN_PS`) | no change in the netlist |
| A2 | the three-operand sum as one carry-save stage and one add, on the latch form of A3 | −1.33 against −1.13 ns |
| A3 | the captured terms in latches open while REF is high, so that the add borrows the time from the TDC's settling (the same codes as the flops in 300,000 random cycles), and the integrator's clamps decided after the capture from the one add | −1.13 ns, the latch inputs arriving at the end of their window |

A3 is not kept: `tests/test_rtl.py` holds `rodclk_ctrl` free of latches, and
the path still missed. The remaining paths that miss in synthesis run from the
TDC word through its count to falling-edge flops of the steering, the lock
detector and the gain normalisation (−1.1 to −0.2 ns before placement).

## Synthesis per module (F4 onward)

The flow's synthesis gave ABC no delay target: the platform's scripts take
the clock period from the SDC by a pattern that does not read a period given
through a Tcl variable, so `clock_period.txt` held 0, and A1's target did
not reach ABC's script either. Flat, ABC made the design's longest path, the
full-cycle products, as short as it could and left every shorter path, the
half cycles included, as deep as that one. `flow/config.mk` now synthesises
each module for itself (`SYNTH_HIERARCHICAL = 1`, `SYNTH_MINIMUM_KEEP_SIZE =
0`), and the filter's half cycles are modules of their own.

Each form of the filter below was compared with the filter of the commit
before it in Icarus, outside the repository: 300,000 random cycles of both
modules side by side, with random thermometer words with bubbles, random
steps, holds, loads, steering, gear restarts and gains, in six parameter sets
(8 levels, 4 bits of α, exact proportional term; 1, 2, rounded; 8, 4, exact
with preset fractions and a start at tracking gains; 1, 2, rounded with
presets; 4, 3, rounded; 2, 2, exact), with no difference in `integ` or
`fine`, and the fine code at 0 and 127 in 79,000 to 110,000 cycles of each
set. Three deliberate breaks of the new forms (one code's product off by one,
the second gear never entered, one partial selection shifted) were each
reported with thousands of differences. The logic bench (18 cases, 0
failures) and `tests/test_rtl.py`, `tests/test_loop_control.py` and
`tests/test_cosim.py` (30 passed) were run on each commit.

| form | change | worst slack before placement (OpenSTA, slow library, ideal clocks) |
|---|---|---|
| A4 (commit e416c5e) | hierarchical synthesis; `fine` formed after the rising edge from the integrator and a registered sum of the delta-sigma state and the proportional term; the selection and the half cycle after the falling edge as modules; the TDC count as a module; the steering reads the word's ends | −0.73 ns (steering), the filter's products −0.26 ns |
| A5 | the gear registered from the count's next value; each product as the gain times a constant of the code plus the gain times twice the level; the filter counts the TDC word itself, the sum of its halves' counts selecting in two 7-way steps | −0.71 ns (the selection to `prop_q`) before the two-step selection, +0.04 ns after it (lock detector) |
| A6 | the load's negation moved into the half-cycle module; `fine` from a split sum, the fraction's carry choosing between two clamped whole parts, with Kogge-Stone adders (`prefix_add`) | +0.04 ns |
| A7 | the addend's whole part saturated to 9 bits, so that the code's whole add is 10 bits | +0.19 ns (lock detector), `fine` +1.07 ns |
| A8 | the integrator's add as a Kogge-Stone adder | the integrator +0.07 against +0.76 ns, not kept |
| A9 | the eight multiples of each gain by twice the level formed from the gain, the level selecting one; the dither port from flops of its own | +0.19 ns, the paths from the level +1.53 ns |
| A10 | the register block reads the fine code from a flop of its own | as A9 |

## Runs F4 to F6

| run | logic | worst slack, slow | fast | violations | power, typical | paths that miss at the slow library |
|---|---|---|---|---|---|---|
| F4, 15:21 UTC, `make flow` | A4 | −2.186 ns setup (hold 0.242) | 0.828 setup, 0.100 hold | 0 | 114.45 mW | products to `step_q` −2.19, `prop_q` −0.87, `fine` −0.77, the dither port −0.59, `addend` −0.18, `integ` −0.11 |
| F5, 16:22 UTC, `flow/run.py` on a copy of the tree | A6 with the dither port of A9 | −4.341 ns setup (hold 0.265) | 0.843, 0.112 | 0 | 55.05 mW | the register block's report flops −4.34 and `fine` −3.31, both through chains of 15 to 60 buffers that the repair inserted on the code's nets, `ds_acc` −1.45, `step_q` −1.40 |
| F6, 17:08 UTC, as F5 | A10 and the dividers started on REF's rising edge | −2.222 ns setup (hold 0.253) | 1.227, 0.105 | 0 | 44.66 mW | the register block's copy of the code −2.22, `fine` −0.70, `step_q` −0.65; `prop_q` +0.14, `integ` +0.29 |

The figures are `flow/run.py`'s own, on the routed and extracted block. The
paths are from `report_checks` on each run's final database at the slow
library with its SPEF, propagated clocks and the 5 % derate. The clock tree
delays every flop by about 0.8 to 0.96 ns, which the paths into the filter
from the TDC word gain and the paths from the code to the `fine` port lose.
F4 holds the best slack. In F5 and F6 the repair put long chains of buffers
on the nets of the code, whose cause was not found. flow_slack_slow stays
missed, and logic_power is met in F6 at the same activity as before (every
input at a fifth of its clock's rate), because the products are no longer
formed by a multiplier of the level.

## Run F7, the TDC word at 1.55 ns

Run of 2026-12-25 from 09:28 UTC,
`SIGNOFF_DIR=build/flow_F7 FLOW_CORES=4 python flow/run.py`, on the logic
of A10 with the band search of `runs/calibration.md` (the band nearer code
64 kept, a pin only after a count slip) and `q` taken at 1.55 ns after REF
in place of 0.6 ns. Synthesis gave 18,412 cells (232,620 µm²). The tdc,
dco and logic runs of that day ran beside it.

| run | worst slack, slow | fast | violations | power, typical | paths that miss at the slow library |
|---|---|---|---|---|---|
| F7 | −1.553 ns setup (hold 0.244) | 1.195 setup, 0.100 hold | 0 | 26.41 mW | the register block's copy of the code (`fine_report`) −1.55, `step_q` −0.81, `ds_acc` −0.79, `prop_q` −0.61, the `fine` port −0.60; the paths from `q` reach `step_q` at −0.61 |

The paths are from `report_checks` on the final database at the slow library
with its SPEF, propagated clocks and the 5 % derate, as for F4 to F6. The
later arrival of `q` costs the paths from it 0.95 ns, yet the worst slack is
above F4's −2.186 ns, because this run's repair left no chains of buffers on
the code's nets. The figure is the true one for the constraint as it stands,
and flow_slack_slow stays missed. 38 min 38 s elapsed, 6,944 s user and
279 s system.
