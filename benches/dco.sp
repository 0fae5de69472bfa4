dco bench: band ends, fine steps and temperature slope from unit effects
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp

* supply and tail bias
vsup vdd 0 {vdd}
ibias vdd vtail 100u
xbias vtail vtail 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* enable, reset and register clock
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 3n 0 3.03n {vdd})
rrst rsts rst_n 1k
vck cks 0 pwl(0 {vdd} 3.2n {vdd} 3.23n 0 3.7n 0 3.73n {vdd} 11.2n {vdd} 11.23n 0 11.7n 0 11.73n
+ {vdd} 13.7n {vdd} 13.73n 0 14.2n 0 14.23n {vdd} 16.2n {vdd} 16.23n 0 16.7n 0 16.73n {vdd} 18.7n
+ {vdd} 18.73n 0 19.2n 0 19.23n {vdd} 21.2n {vdd} 21.23n 0 21.7n 0 21.73n {vdd} 23.7n {vdd} 23.73n
+ 0 24.2n 0 24.23n {vdd} 26.2n {vdd} 26.23n 0 26.7n 0 26.73n {vdd} 28.7n {vdd} 28.73n 0 29.2n 0
+ 29.23n {vdd} 31.2n {vdd} 31.23n 0 31.7n 0 31.73n {vdd} 33.7n {vdd} 33.73n 0 34.2n 0 34.23n {vdd}
+ 36.2n {vdd} 36.23n 0 36.7n 0 36.73n {vdd} 38.7n {vdd} 38.73n 0 39.2n 0 39.23n {vdd} 41.2n {vdd}
+ 41.23n 0 41.7n 0 41.73n {vdd} 43.7n {vdd} 43.73n 0 44.2n 0 44.23n {vdd} 46.2n {vdd} 46.23n 0
+ 46.7n 0 46.73n {vdd} 48.7n {vdd} 48.73n 0 49.2n 0 49.23n {vdd} 51.2n {vdd} 51.23n 0 51.7n 0
+ 51.73n {vdd} 53.7n {vdd} 53.73n 0 54.2n 0 54.23n {vdd} 56.2n {vdd} 56.23n 0 56.7n 0 56.73n {vdd}
+ 60n {vdd} 60.03n 0 60.5n 0 60.53n {vdd} 63.8n {vdd} 63.83n 0 64.3n 0 64.33n {vdd} 67.6n {vdd}
+ 67.63n 0 68.1n 0 68.13n {vdd} 71.4n {vdd} 71.43n 0 71.9n 0 71.93n {vdd} 75.2n {vdd} 75.23n 0
+ 75.7n 0 75.73n {vdd} 79n {vdd} 79.03n 0 79.5n 0 79.53n {vdd} 85n {vdd} 85.03n 0 85.5n 0 85.53n
+ {vdd})
rck cks ckr 100

* code segments: 0 reset to the middle code, 1 every unit off, 2-4 one binary fine unit on,
* 5-19 thermometer level 14 down to 0, 20-25 one coarse unit on, 26 every coarse unit on,
* 27 every unit on. Segment 1 is long because the amplitude, and with it the frequency,
* takes about 5 ns to settle after the jump from the middle code.
* ckr falls 0.2 ns into each segment and the code lines move 0.3 ns later, so that
* no source corner falls in the measured end of a segment
vd0 d0s 0 pwl(0 {vdd} 3.5n {vdd} 3.53n 0 11.5n 0 11.53n {vdd} 79.3n {vdd} 79.33n 0)
vd1 d1s 0 pwl(0 {vdd} 11.5n {vdd} 11.53n 0 14n 0 14.03n {vdd} 79.3n {vdd} 79.33n 0)
vd2 d2s 0 pwl(0 {vdd} 14n {vdd} 14.03n 0 16.5n 0 16.53n {vdd} 79.3n {vdd} 79.33n 0)
vd3 d3s 0 pwl(0 {vdd} 16.5n {vdd} 16.53n 0 19n 0 19.03n {vdd} 21.5n {vdd} 21.53n 0 24n 0 24.03n
+ {vdd} 26.5n {vdd} 26.53n 0 29n 0 29.03n {vdd} 31.5n {vdd} 31.53n 0 34n 0 34.03n {vdd} 36.5n {vdd}
+ 36.53n 0 39n 0 39.03n {vdd} 41.5n {vdd} 41.53n 0 44n 0 44.03n {vdd} 46.5n {vdd} 46.53n 0 49n 0
+ 49.03n {vdd} 51.5n {vdd} 51.53n 0 54n 0 54.03n {vdd} 79.3n {vdd} 79.33n 0)
vd4 d4s 0 pwl(0 {vdd} 19n {vdd} 19.03n 0 24n 0 24.03n {vdd} 29n {vdd} 29.03n 0 34n 0 34.03n {vdd}
+ 39n {vdd} 39.03n 0 44n 0 44.03n {vdd} 49n {vdd} 49.03n 0 54n 0 54.03n {vdd} 79.3n {vdd} 79.33n 0)
vd5 d5s 0 pwl(0 {vdd} 24n {vdd} 24.03n 0 34n 0 34.03n {vdd} 44n {vdd} 44.03n 0 54n 0 54.03n {vdd}
+ 79.3n {vdd} 79.33n 0)
vd6 d6s 0 pwl(0 {vdd} 34n {vdd} 34.03n 0 54n 0 54.03n {vdd} 79.3n {vdd} 79.33n 0)
vd7 d7s 0 pwl(0 {vdd} 54n {vdd} 54.03n 0 56.5n 0 56.53n {vdd} 75.5n {vdd} 75.53n 0)
vd8 d8s 0 pwl(0 {vdd} 56.5n {vdd} 56.53n 0 60.3n 0 60.33n {vdd} 75.5n {vdd} 75.53n 0)
vd9 d9s 0 pwl(0 {vdd} 60.3n {vdd} 60.33n 0 64.1n 0 64.13n {vdd} 75.5n {vdd} 75.53n 0)
vd10 d10s 0 pwl(0 {vdd} 64.1n {vdd} 64.13n 0 67.9n 0 67.93n {vdd} 75.5n {vdd} 75.53n 0)
vd11 d11s 0 pwl(0 {vdd} 67.9n {vdd} 67.93n 0 71.7n 0 71.73n {vdd} 75.5n {vdd} 75.53n 0)
vd12 d12s 0 pwl(0 {vdd} 71.7n {vdd} 71.73n 0)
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

* divider inputs: about 2.5 fF a um of clock inverter width with overlap and Miller,
* etspc_div2 and dco_retime (2.25 um each) on p, etspc_div23 (4.5 um) on n, 4 fF of wire each
cp p 0 15f
cn n 0 15f

xdut p n vtail en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 ckr rst_n vdd 0 dco
.ic v(p)=1.1 v(n)=0.2

* reads back the temperature that the corner set
btemp tsense 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 87.8n 0 5p
let vd = v(p)-v(n)
let idd = -i(vsup)
wrdata dco.data vd idd xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.f0 xdut.f1 xdut.f2 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.b3 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15 tsense ckr

* middle code again, 10 K warmer
let tnew = v(tsense)[0] + 10
option temp=$&tnew
tran 5p 3n 0 5p
let vd = v(p)-v(n)
wrdata dco_warm.data vd tsense
rusage totcputime
.endc
.end
