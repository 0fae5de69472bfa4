dco bench: band ends, fine steps, swing, supply pushing and temperature slope from unit effects
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/coil.sp
.include $ROOT/spice/div32.sp
.include $ROOT/spice/outdiv.sp

* supply, and the tail bias from the bias block at this corner
vsup vdd 0 {vdd}
xbias en en vtail vnw vdd 0 bias_beta

* enable, reset and register clock
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 6n 0 6.03n {vdd})
rrst rsts rst_n 1k
vck cks 0 pwl(0 {vdd} 6.2n {vdd} 6.23n 0 6.7n 0 6.73n {vdd} 19.2n {vdd} 19.23n 0 19.7n 0 19.73n
+ {vdd} 21.7n {vdd} 21.73n 0 22.2n 0 22.23n {vdd} 24.2n {vdd} 24.23n 0 24.7n 0 24.73n {vdd} 26.7n
+ {vdd} 26.73n 0 27.2n 0 27.23n {vdd} 29.2n {vdd} 29.23n 0 29.7n 0 29.73n {vdd} 31.7n {vdd} 31.73n 0
+ 32.2n 0 32.23n {vdd} 34.2n {vdd} 34.23n 0 34.7n 0 34.73n {vdd} 36.7n {vdd} 36.73n 0 37.2n 0 37.23n
+ {vdd} 39.2n {vdd} 39.23n 0 39.7n 0 39.73n {vdd} 41.7n {vdd} 41.73n 0 42.2n 0 42.23n {vdd} 44.2n
+ {vdd} 44.23n 0 44.7n 0 44.73n {vdd} 46.7n {vdd} 46.73n 0 47.2n 0 47.23n {vdd} 49.2n {vdd} 49.23n 0
+ 49.7n 0 49.73n {vdd} 51.7n {vdd} 51.73n 0 52.2n 0 52.23n {vdd} 54.2n {vdd} 54.23n 0 54.7n 0 54.73n
+ {vdd} 56.7n {vdd} 56.73n 0 57.2n 0 57.23n {vdd} 59.2n {vdd} 59.23n 0 59.7n 0 59.73n {vdd} 61.7n
+ {vdd} 61.73n 0 62.2n 0 62.23n {vdd} 64.2n {vdd} 64.23n 0 64.7n 0 64.73n {vdd} 66.7n {vdd} 66.73n 0
+ 67.2n 0 67.23n {vdd} 69.2n {vdd} 69.23n 0 69.7n 0 69.73n {vdd} 71.7n {vdd} 71.73n 0 72.2n 0 72.23n
+ {vdd} 75.5n {vdd} 75.53n 0 76n 0 76.03n {vdd} 79.3n {vdd} 79.33n 0 79.8n 0 79.83n {vdd} 83.1n
+ {vdd} 83.13n 0 83.6n 0 83.63n {vdd} 86.9n {vdd} 86.93n 0 87.4n 0 87.43n {vdd} 90.7n {vdd} 90.73n 0
+ 91.2n 0 91.23n {vdd} 94.5n {vdd} 94.53n 0 95n 0 95.03n {vdd} 100.5n {vdd} 100.53n 0 101n 0 101.03n
+ {vdd})
rck cks ckr 100

* code segments: 0 reset to the middle code, 1 every unit off, then each binary fine unit on
* alone with every unit off after it, thermometer level 14 down to 0, one coarse unit on,
* every coarse unit on, every unit on. Segment 0 is long because the amplitude, and with it
* the frequency, takes about 5 ns to settle after the start. After the jump from the middle
* code the tail bias drifts for about 20 ns and moves the frequency by over 100 kHz, so
* segment 1 lasts 13 ns and each binary unit sits between two segments with every unit off,
* from which the remaining drift is taken out.
* ckr falls 0.2 ns into each segment and the code lines move 0.3 ns later, so that
* no source corner falls in the measured end of a segment
vd0 d0s 0 pwl(0 {vdd} 6.5n {vdd} 6.53n 0 19.5n 0 19.53n {vdd} 94.8n {vdd} 94.83n 0)
vd1 d1s 0 pwl(0 {vdd} 22n {vdd} 22.03n 0 24.5n 0 24.53n {vdd} 94.8n {vdd} 94.83n 0)
vd2 d2s 0 pwl(0 {vdd} 27n {vdd} 27.03n 0 29.5n 0 29.53n {vdd} 94.8n {vdd} 94.83n 0)
vd3 d3s 0 pwl(0 {vdd} 32n {vdd} 32.03n 0 34.5n 0 34.53n {vdd} 37n {vdd} 37.03n 0 39.5n 0 39.53n
+ {vdd} 42n {vdd} 42.03n 0 44.5n 0 44.53n {vdd} 47n {vdd} 47.03n 0 49.5n 0 49.53n {vdd} 52n {vdd}
+ 52.03n 0 54.5n 0 54.53n {vdd} 57n {vdd} 57.03n 0 59.5n 0 59.53n {vdd} 62n {vdd} 62.03n 0 64.5n 0
+ 64.53n {vdd} 67n {vdd} 67.03n 0 69.5n 0 69.53n {vdd} 94.8n {vdd} 94.83n 0)
vd4 d4s 0 pwl(0 {vdd} 34.5n {vdd} 34.53n 0 39.5n 0 39.53n {vdd} 44.5n {vdd} 44.53n 0 49.5n 0 49.53n
+ {vdd} 54.5n {vdd} 54.53n 0 59.5n 0 59.53n {vdd} 64.5n {vdd} 64.53n 0 69.5n 0 69.53n {vdd} 94.8n
+ {vdd} 94.83n 0)
vd5 d5s 0 pwl(0 {vdd} 39.5n {vdd} 39.53n 0 49.5n 0 49.53n {vdd} 59.5n {vdd} 59.53n 0 69.5n 0 69.53n
+ {vdd} 94.8n {vdd} 94.83n 0)
vd6 d6s 0 pwl(0 {vdd} 49.5n {vdd} 49.53n 0 69.5n 0 69.53n {vdd} 94.8n {vdd} 94.83n 0)
vd7 d7s 0 pwl(0 {vdd} 69.5n {vdd} 69.53n 0 72n 0 72.03n {vdd} 91n {vdd} 91.03n 0)
vd8 d8s 0 pwl(0 {vdd} 72n {vdd} 72.03n 0 75.8n 0 75.83n {vdd} 91n {vdd} 91.03n 0)
vd9 d9s 0 pwl(0 {vdd} 75.8n {vdd} 75.83n 0 79.6n 0 79.63n {vdd} 91n {vdd} 91.03n 0)
vd10 d10s 0 pwl(0 {vdd} 79.6n {vdd} 79.63n 0 83.4n 0 83.43n {vdd} 91n {vdd} 91.03n 0)
vd11 d11s 0 pwl(0 {vdd} 83.4n {vdd} 83.43n 0 87.2n 0 87.23n {vdd} 91n {vdd} 91.03n 0)
vd12 d12s 0 pwl(0 {vdd} 87.2n {vdd} 87.23n 0)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k
rd8 d8s d8 1k
rd9 d9s d9 1k
rd10 d10s d10 1k
rd11 d11s d11 1k
rd12 d12s d12 1k

* The dividers load the tank as in rodclk_analog: the loop divider on p, the
* output divider with its buffer and the spine on n, their wells on vnw.
* They are enabled 0.2 ns after the operating point, with a 50 ps edge
* through 1 kohm that follows the supply: enabled from the start, their
* dynamic nodes leave the operating point without a solution under mismatch.
vsel sel3 0 0
bdividers dividers_src 0 v = v(vdd) * min(max((time - 0.2n) / 50p, 0), 1)
rdividers dividers_src dividers 1k
xdiv p div2 div4 div dividers vnw vdd 0 div32
xout n sel3 retimed dividers vnw vdd 0 outdiv
xbuf retimed clk_out dividers vdd 0 out_buffer
cspine clk_out 0 200f

xdut p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd 0 dco
.ic v(p)=1.1 v(n)=0.2

* reads back the temperature that the corner set
btemp tsense 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu
tran 5p 103.3n 0 5p
let vd = v(p)-v(n)
let idd = -i(vsup)
let supply = v(vdd)
wrdata dco.data vd v(p) supply idd xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.f0 xdut.f1 xdut.f2 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15 tsense ckr

* middle code again with the supply 30 mV up, or down from the fast corner's 1.26 V,
* so that every run stays within 1.14 to 1.26 V
let vnominal = v(vdd)[0]
let vpushed = vnominal + 0.03
if vnominal gt 1.23
  let vpushed = vnominal - 0.03
end
set nominal = $&vnominal
alter vsup dc = $&vpushed
alter ven dc = $&vpushed
tran 5p 6n 0 5p
let vd = v(p)-v(n)
let supply = v(vdd)
wrdata dco_pushed.data vd v(p) supply
alter vsup dc = $nominal
alter ven dc = $nominal

* middle code again, 10 K warmer
let tnew = v(tsense)[0] + 10
option temp=$&tnew
tran 5p 6n 0 5p
let vd = v(p)-v(n)
wrdata dco_warm.data vd tsense
rusage all
.endc
.end
