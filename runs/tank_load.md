# Divider load on the tank

`spice/rodclk.sp` connects the loop divider (`div32`, whose first stage is
`etspc_div2`) and the output divider (`outdiv`, input and retiming clock tied)
to tank node p, and nothing to n. `benches/dco.sp` and `benches/spur.sp`
instead load each tank side with 15 fF for the dividers.
`benches/tank_load.sp` measured the load that the two dividers put on p; the section at the end describes the bench as it now stands.

## Bench

An ideal source drives p with a 4.000 GHz sinusoid at the closed loop's common
mode and peak swing of p at lock (runs/pattern.md, from the loop runs'
`loop.dat`). Three copies of the dividers hang on the drive, each through its
own 0 V source: the loop divider alone, the output divider alone, and both on
one node as in `rodclk_analog`. A fourth copy, 10 fF in parallel with 20 kΩ,
is the known load. The output divider drives `out_buffer` and the loop
harness's 200 fF spine. div4 and div of `div32` are left open. Every copy has
its own well node, held at the bias bench's forward bias (0.29585, 0.28009 and
0.31096 V below VDD at tt, ss and ff) through 2 kΩ, as in the divider bench.
The supply is ideal, and `out_buffer` sits on it rather than on its filtered
branch. The enable rises at 0.2 ns, after the operating point.

The load is read from the fundamental of each current over 32 tank periods
(3 to 11 ns). With the drive v = vcm + a sin(ωt), the cosine term of the
current gives C = I_cos / (ω a) and the sine term gives the parallel
conductance G = I_sin / a, with a itself taken from the drive's sine term.
The deck exits with status 1 if the run stops short of the window, if an
integral is missing, or if the known load reads more than 1 % from 10 fF or
50 µS.

| Corner | Models | VDD | Temperature | Common mode of p | Peak swing of p |
|---|---|---|---|---|---|
| tt | mos_tt, res/cap/hbt typ | 1.20 V | 27 °C | 0.686 V | 0.484 V |
| ss | mos_ss, res/cap/hbt wcs | 1.14 V | 105 °C | 0.642 V | 0.411 V |
| ff | mos_ff, res/cap/hbt bcs | 1.26 V | −40 °C | 0.743 V | 0.534 V |

## Running

The bench is not a signoff bench. Each corner's deck is assembled with the
same model sections, temperature and VDD that `signoff sim` writes in its
header, followed by the schematic netlists from `make build`, and run in the
working tree's root:

```
for corner in tt ss ff; do
  case $corner in
    tt) set -- tt typ 27 1.2 ;;
    ss) set -- ss wcs 105 1.14 ;;
    ff) set -- ff bcs -40 1.26 ;;
  esac
  models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
  osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
  folder=build/tank_load/$corner
  mkdir -p $folder
  {
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    for model in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$model.osdi"; done
  } > $folder/.spiceinit
  {
    echo "tank load at $corner"
    echo ".lib $models/cornerMOSlv.lib mos_$1"
    echo ".lib $models/cornerMOShv.lib mos_$1"
    echo ".lib $models/cornerRES.lib res_$2"
    echo ".lib $models/cornerCAP.lib cap_$2"
    echo ".lib $models/cornerHBT.lib hbt_$2"
    echo ".lib $models/cornerDIO.lib dio_$1"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".temp $3"
    echo ".param vdd=$4"
    cat build/xschem/{etspc_div2,tspc_div2,etspc_div23,dco_retime,out_buffer}.spice
    tail -n +2 benches/tank_load.sp | sed "s|\$ROOT|$PWD|g"
  } > $folder/run.sp
  (cd $folder && ngspice -b run.sp > run.log 2>&1; echo "$corner exit $?")
done
```

The figures are the `c_ff_*` and `g_us_*` lines of each `run.log`. The
forward bias values come from
`signoff sim signoff/rodclk.toml bias --corner C --samples 0` on the same
tree. The runs below were made on 2026-12-23 from 03:26 UTC with a load
average of about 6.5 on the 8-core machine.

## Results

Every figure is from the schematic netlists under an ideal sinusoidal drive.
No layout is drawn, so wiring beyond the cells' estimated wire loads is not
included.

| Figure | tt | ss | ff |
|---|---|---|---|
| loop divider, capacitance | 4.339 fF | 3.687 fF | 4.818 fF |
| output divider, capacitance | 22.930 fF | 19.487 fF | 25.529 fF |
| both, capacitance | 27.291 fF | 23.206 fF | 30.364 fF |
| loop divider, conductance | 36.87 µS | 42.83 µS | 30.97 µS |
| output divider, conductance | 197.7 µS | 221.7 µS | 168.1 µS |
| both, conductance | 234.5 µS | 264.5 µS | 198.9 µS |
| known load (10 fF, 50 µS) | 10.003 fF, 50.00 µS | 10.003 fF, 50.00 µS | 10.003 fF, 50.00 µS |
| drive amplitude read back | 0.484 V | 0.411 V | 0.534 V |
| CPU (ngspice total) | 20.2 s | 19.9 s | 20.7 s |

Both dividers together load p with the sum of their separate loads within
0.04 fF. The output divider carries about 84 % of it, because its input and
retiming clock are tied to p. The capacitances agree with the figures listed
under tank_load_balance in `signoff/pending` (4.3, 3.7 and 4.8 fF, and 22.9,
19.4 and 25.5 fF).

The step and window were checked at tt. With the step capped at 1.25 ps
(48.9 s) every capacitance moved by less than 0.03 % and the known load read
10.001 fF. With 5 ns of settling in place of 3 ns (30.9 s) no figure moved by
more than 0.01 %. A 2 ns run, 1 ns of settling and 4 periods, took 4.7 s
(3.4 s of transient) and gave the same capacitances within 0.01 fF. The deck
exited with status 1 when the known capacitor was changed to 20 fF (read as
20.006 fF), when one current source was renamed, and when an include was
missing.

## Tank balance

The coil is 1 nH between p and n (`spice/coil.sp`), so about 1.58 pF of
differential capacitance, or 3.17 pF from each side to ground, tunes it to
4.000 GHz. In the closed loop p carries 27.3, 23.2 and 30.4 fF of divider
load at tt, ss and ff, 0.73 to 0.96 % of a side, and n carries none. The dco
and spur benches put 15 fF on each side, so their tank is balanced and the
closed loop's is not.

For the differential mode, a load on one side counts a quarter, so the
dividers add 6.8, 5.8 and 7.6 fF against the benches' 7.5 fF. In this linear
view the closed-loop tank runs about 0.9 MHz higher than the benches' at tt,
2.1 MHz higher at ss and 0.1 MHz lower at ff, which is well within one band
step. The dividers also load p with 199 to 265 µS, a quarter of which is 1.2
to 1.7 % of the coil's own parallel loss at Q = 10 (251 Ω differential). The
benches' ideal capacitors carry no loss.

The one-sided load makes the swing of p and n unequal and moves their
crossing. Neither this deck nor the dco and spur benches measures how much
that changes the swing, the common mode or the impulse sensitivity, so the
figures of those benches stand for a balanced tank only.

## Both tank sides, as signoff bench

The loop divider now sits on p and the output divider on n, and
`etspc_div2` carries a dummy inverter (6.2 µm over 3.1 µm, with its own clock
inverter about the width of the output divider's two) so that both nodes see
the same capacitance. `benches/tank_load.sp` is a signoff bench: it drives p
and n in antiphase at the loop's common mode and swing, reads each side's
capacitance and conductance, and prints `imbalance_pct`, the difference of
the two capacitances over their mean, which the row tank_load_balance holds
at 10 % at most. The conductance's difference is printed as
`conductance_imbalance_pct`; it is about 1 % of the coil's own loss
conductance on a side. The wells sit at three quarters of the supply behind
21 kohm and 1 pF, as `bias_beta` gives them. Runs of 2026-12-23 at about
17:50 UTC, `signoff sim signoff/rodclk.toml tank_load --corner C --samples 0`,
about 23 s each:

| figure | tt | ss | ff |
|---|---|---|---|
| c_ff_p | 24.554 | 22.484 | 26.291 |
| c_ff_n | 24.880 | 21.396 | 27.502 |
| g_us_p | 147.72 | 196.04 | 114.94 |
| g_us_n | 198.73 | 223.68 | 168.84 |
| imbalance_pct | 1.3157 | 4.9591 | 4.5012 |
| conductance_imbalance_pct | 29.453 | 13.171 | 37.984 |

With 6.5 µm over 3.25 µm the capacitance differed by 2.6, 9.0 and 0.6 %.
The known 10 fF and 50 µS load read back within 0.03 %, as before. The
dco and spur benches now load the tank with the dividers themselves.
