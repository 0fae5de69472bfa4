Design failures
===============

Each failure met while building rodclk, with its cause and fix.

Loop logic and co-simulation
----------------------------

Filter clocked twice a cycle in ngspice
   The adc_bridge reports an unknown level between its thresholds, and a
   0 to X to 1 transition is two rising edges in Verilog, so the filter ran at
   twice the reference rate and the gear shifted after 20 cycles. A 0 to X
   step on ``rst_n`` also reset the logic. The wrapper now keeps each input's
   last known level.

Logic outputs a nanosecond late
   d_cosim delays every output by 1 ns unless told otherwise. The model sets
   ``delay=10p``, and the wrapper adds 30 ps so that no output change shares a
   time point with an input edge.

Logic outputs unknown until the first reference edge
   Inputs set before time zero raise no event in Icarus. The wrapper also reads
   its inputs at 1 ps.

Time step collapsing at a breakpoint
   With d_cosim irreversible, a maximum time step of 1.25 ps or less and
   transistors on the supply, ngspice cut the step to 1e-24 s at a source
   breakpoint. Every deck now gives its maximum step explicitly (5 ps in the
   loop benches). The cause is inferred from experiments, not from ngspice's
   source.

Lock never returned after a slip
   The qualifier compared a counter that saturates at 16 with ``==``. It now
   uses ``>=``.

Reset check reporting false unknowns
   Icarus 13's ``$isunknown`` of a three-part concatenation returned 1 for
   known values. The bench tests a reduction XOR against ``1'bx``.

Half-cycle paths at the slow library
   The first filter counted ones serially, multiplied and rounded before the
   falling edge, then added, clamped and ran the delta-sigma in the half
   cycle. The products became per-gear tables of the 13 codes and the clamp is
   decided from the steady integrator. A synthesis estimate still gives about
   −1 ns at the slow library, so flow_slack_slow stays open until the flow
   runs.

Second analysis in one deck stalled
   Placing the first reference edge from a short run and then rerunning in the
   same deck left ngspice stepping at femtoseconds, because the Icarus process
   behind d_cosim cannot be rewound to time zero. The start-up run is now a
   separate ngspice run (``bringup/compose.py``).

Measurement
-----------

Repeated time points in the waveform file
   ``wrdata`` at its default precision printed neighbouring time points equal,
   and the lock script refused the file. The deck sets ``numdgt=12`` and the
   script drops repeated breakpoints while still refusing time that runs back.

Bias
----

Missing start-up not caught
   The beta multiplier started from leakage on every supply ramp even with the
   start-up pull-down removed, so the bench still printed ``started = 1``. A
   standby-exit copy with a 2 µs deadline now fails without the pull-down.

Bench comparison silently true
   ``<`` inside ngspice's ``.control`` is input redirection, so a comparison
   failed silently and ``started`` stayed 1. The bench uses ``lt``, ``gt`` and
   ``and``, starts ``started`` at 0 and sets it only when every check passes.

Ripple on the DCO tail bias
   The DCO tail drain swinging at twice the DCO rate coupled ±50 mV onto
   ``vtail``. A 2 pF cap_cmim on ``vtail`` brings it to ±8 mV.

Bias current moving with supply
   With 0.26 µm devices and K = 4 the current moved ±4.8 % over 1.14 to
   1.26 V. A 0.5 µm core and output mirror with K = 8 give ±2.8 %.

Wide single-finger devices
   A 32 µm single-finger PMOS gave 42 µA where about 107 µA was expected,
   because the model card covers 0.15 to 10 µm a finger. Every device wider
   than 10 µm uses ``ng`` to stay within it.
