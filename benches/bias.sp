bias start-up from slow and fast supply ramps

* the reference copy sits on a steady supply and gives the operating point
vref supply_ref 0 {vdd}
rref supply_ref vdd_ref 1
xref vdd_ref vdd_ref vtail_ref vnw_ref vdd_ref 0 bias_beta

* 100 us ramp from zero, as a slow board regulator
vslow supply_slow 0 pwl(0 0 100u {vdd})
rslow supply_slow vdd_slow 1
xslow en_slow en_slow vtail_slow vnw_slow vdd_slow 0 bias_beta
renslow vdd_slow en_slow 1k

* 1 ns ramp at 10 us, faster than the package and decoupling allow
vfast supply_fast 0 pwl(0 0 10u 0 10.001u {vdd})
rfast supply_fast vdd_fast 1
xfast en_fast en_fast vtail_fast vnw_fast vdd_fast 0 bias_beta
renfast vdd_fast en_fast 1k

* standby exit on a steady supply, the case that needs the start-up circuit
vwake supply_wake 0 {vdd}
rwake supply_wake vdd_wake 1
vwakeen wake_src 0 pwl(0 0 20u 0 20.0001u {vdd})
rwakeen wake_src en_wake 1k
xwake en_wake en_wake vtail_wake vnw_wake vdd_wake 0 bias_beta

* body bias disabled
vidle supply_idle 0 {vdd}
ridle supply_idle vdd_idle 1
xidle vdd_idle 0 vtail_idle vnw_idle vdd_idle 0 bias_beta

* loads: the DCO core's tail gate (as drawn in dco_core) and 30 forward
* biased PMOS wells, each with its wiring
.subckt load vtail vnw vdd
xtail 0 vtail 0 0 sg13_lv_nmos w=125u l=0.26u ng=25
ctail vtail 0 20f
xwells vdd vdd vdd vnw sg13_lv_pmos w=30u l=0.13u ng=30
cwells vnw 0 60f
.ends
xloadref vtail_ref vnw_ref vdd_ref load
xloadslow vtail_slow vnw_slow vdd_slow load
xloadfast vtail_fast vnw_fast vdd_fast load
xloadwake vtail_wake vnw_wake vdd_wake load
xloadidle vtail_idle vnw_idle vdd_idle load

* unit copies of the diode read the bias current
.subckt probe vtail drain
xcopy drain vtail 0 0 sg13_lv_nmos w=2u l=0.26u
.ends
vdrainref drain_ref 0 0.65
xprobref vtail_ref drain_ref probe
vdrainslow drain_slow 0 0.65
xprobslow vtail_slow drain_slow probe
vdrainfast drain_fast 0 0.65
xprobfast vtail_fast drain_fast probe
vdrainwake drain_wake 0 0.65
xprobwake vtail_wake drain_wake probe

.control
set num_threads=1
option method=trap klu
tran 10n 130u

let last = length(time) - 1
let supply = v(vdd_ref)[last]
let vtail = v(vtail_ref)[last]
let vnw = v(vnw_ref)[last]
let ibias = -i(vdrainref)[last]
let power = -i(vref)[last] * v(supply_ref)[last]

* each started copy must land within 5 mV of the reference by 2 us after
* its supply or enable is complete and stay there, at a bias current of
* 70 to 140 uA and a forward bias of 0.20 to 0.35 V, and its wells must
* never see more than 0.35 V on the way
let deadline_slow = 102e-6
let deadline_fast = 12e-6
let deadline_wake = 22e-6
let passed = 0
let peak = 0
foreach copy slow fast wake
  let dl = deadline_$copy
  let vt = v(vtail_$copy)[last]
  let vw = v(vnw_$copy)[last]
  let vs = v(vdd_$copy)[last]
  let ic = -i(vdrain$copy)[last]
  let fb = vecmax(v(vdd_$copy) - v(vnw_$copy))
  if fb gt peak
    let peak = fb
  end
  let early = mean(time lt dl) * length(time)
  let early_vt = v(vtail_$copy)[early]
  let early_vw = v(vnw_$copy)[early]
  let early_t = time[early]
  let ok = abs(vt - vtail) lt 5e-3 and abs(vw - vnw) lt 5e-3 and abs(early_vt - vtail) lt 5e-3 and abs(early_vw - vnw) lt 5e-3 and ic gt 70e-6 and ic lt 140e-6 and vs - vw gt 0.2 and fb le 0.35
  echo "$copy: at $&early_t vtail $&early_vt then $&vt vnw $&early_vw then $&vw current $&ic ok $&ok"
  if ok eq 1
    let passed = passed + 1
  end
end
let started = 0
if passed eq 3 and vtail gt 0.3 and ibias gt 70e-6 and ibias lt 140e-6 and supply - vnw gt 0.2 and supply - vnw le 0.35
  let started = 1
end

let ibias_ua = ibias * 1e6
let forward_v = supply - vnw
let idle_v = v(vdd_idle)[last] - v(vnw_idle)[last]
let power_mw = power * 1e3
echo "started = $&started"
echo "ibias_ua = $&ibias_ua"
echo "vtail_v = $&vtail"
echo "vnw_v = $&vnw"
echo "forward_bias_v = $&forward_v"
echo "forward_bias_peak_v = $&peak"
echo "forward_bias_idle_v = $&idle_v"
echo "power_mw = $&power_mw"
.endc

.end
