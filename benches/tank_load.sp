tank load: capacitance and conductance that the dividers put on each tank node, and their imbalance
.include $ROOT/spice/div32.sp
.include $ROOT/spice/outdiv.sp

.param freq=4e9 settle=3n periods=32

* Ideal drive of each side at the closed loop's common mode and peak swing of
* one side at lock (runs/pattern.md, from loop.dat), n in antiphase. A deck
* cannot see the corner's name, so the corner is told from the temperature
* that it sets (27, 105 and -40 C).
bdrive drive 0 v = (temper > 60 ? 0.642 : (temper < -10 ? 0.743 : 0.686))
+ + (temper > 60 ? 0.411 : (temper < -10 ? 0.534 : 0.484)) * sin(2*pi*freq*time)
bdriven driven 0 v = (temper > 60 ? 0.642 : (temper < -10 ? 0.743 : 0.686))
+ - (temper > 60 ? 0.411 : (temper < -10 ? 0.534 : 0.484)) * sin(2*pi*freq*time)

* Each side reads its current through its own 0 V source.
vp drive pp 0
vn driven pn 0
vcheck drive pcheck 0

vsupply vdd 0 {vdd}
vsel sel3 0 0

* The dividers are enabled after the operating point, with a 50 ps edge
* through 1 kohm as in the divider bench. Enabled from the start, their
* dynamic nodes leave KLU without an operating point.
venable en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
renable en_source en 1k

* Forward body bias as bias_beta gives it, three quarters of the supply behind
* about 21 kohm, one well for both sides as in rodclk_analog.
bwell wells 0 v = 0.75*v(vdd)
rwell wells vnw 21k
cwell vnw vdd 1p

* p: the loop divider. div4 and div are left open, since their loads sit two
* and five stages behind the tank.
xdiv pp div2 div4 div en vnw vdd 0 div32

* n: the output divider, input and retiming clock tied, into its buffer and
* the loop harness's spine
xout pn sel3 retimed en vnw vdd 0 outdiv
xbuf retimed clk en vdd 0 out_buffer
cspine clk 0 200f

* known load, which must read back 10 fF and 50 uS
ccheck pcheck 0 10f
rcheck pcheck 0 20k

* reads back the temperature that the corner set, and the timing
btemp tsense 0 v=temper
bfreq fsense 0 v=freq
bsettle settlesense 0 v=settle
bperiods periodsense 0 v=periods

* Trap adds no numerical damping, which would show up as a false conductance.
* The 2.5 ps cap gives 100 points a tank period to the integrals. The window
* opens 3 ns in, when the wells and the dividers' states have settled from the
* enable. It is a whole and even number of tank periods, so the /2 stages'
* half-rate current drops out of the fundamental, and its 32 periods take
* div32 through every state of its ripple counter once.
.options method=trap klu
.tran 2.5p {settle+periods/freq} 0 2.5p

.control
set num_threads=1
option numdgt=7
run
let freq = v(fsense)[0]
let tstart = v(settlesense)[0]
let tstop = tstart + v(periodsense)[0] / freq
let reached = time[length(time) - 1]
if reached lt tstop - 1f
  echo "tank_load: run ended at $&reached s, before $&tstop s"
  quit 1
end

* Fourier sine and cosine terms of the drive and of each current over the
* window. With v = vcm + a sin(wt), a load y = g + jwc draws
* g a sin(wt) + w c a cos(wt).
let omega = 2 * pi * freq
let window = tstop - tstart
let sine = sin(omega * time)
let cosine = cos(omega * time)
let vs = v(drive) * sine
let vc = v(drive) * cosine

* A failed meas leaves its vector as it was, so each starts from a marker, and
* the products are removed after use so that a missing current cannot reuse them.
let vs_int = 1e30
let vc_int = 1e30
meas tran vs_int integ vs from=$&tstart to=$&tstop
meas tran vc_int integ vc from=$&tstart to=$&tstop
if vs_int ge 1e29 or vc_int ge 1e29
  echo "tank_load: no drive integral"
  quit 1
end
let amplitude = 2 * vs_int / window
let offphase = 2 * vc_int / window
echo "drive_peak_v = $&amplitude"
echo "drive_cosine_v = $&offphase"

* n is driven in antiphase, so its terms are taken against the negated drive
let side_p = 1
let side_n = -1
let side_check = 1
foreach copy p n check
  let is = side_$copy * i(v$copy) * sine
  let ic = side_$copy * i(v$copy) * cosine
  let is_int = 1e30
  let ic_int = 1e30
  meas tran is_int integ is from=$&tstart to=$&tstop
  meas tran ic_int integ ic from=$&tstart to=$&tstop
  if is_int ge 1e29 or ic_int ge 1e29
    echo "tank_load: no current integral for $copy"
    quit 1
  end
  let cap_ff = 1e15 * 2 * ic_int / window / (omega * amplitude)
  let g_us = 1e6 * 2 * is_int / window / amplitude
  echo "c_ff_$copy = $&cap_ff"
  echo "g_us_$copy = $&g_us"
  let c_ff_$copy = cap_ff
  let g_us_$copy = g_us
  unlet is ic
end

* the known load, read last, must come back within 1 %
if abs(cap_ff - 10) gt 0.1 or abs(g_us - 50) gt 0.5
  echo "tank_load: known load read as $&cap_ff fF and $&g_us uS"
  quit 1
end

* Imbalance of the two sides' capacitance, which detunes one side of the
* tank against the other, as a share of their mean. The conductance is
* printed beside it: its difference is about 1 % of the coil's own loss
* conductance on a side.
let imbalance = 200 * abs(c_ff_p - c_ff_n) / (c_ff_p + c_ff_n)
let imbalance_g = 200 * abs(g_us_p - g_us_n) / (g_us_p + g_us_n)
echo "imbalance_pct = $&imbalance"
echo "conductance_imbalance_pct = $&imbalance_g"

let temperature = v(tsense)[0]
echo "temperature_c = $&temperature"
rusage all
.endc
.end
