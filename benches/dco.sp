dco bench: band ends, fine steps and temperature slope from unit effects
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dco.sp
.include $ROOT/spice/coil.sp

* supply and tail bias
vsup vdd 0 {vdd}
ibias vdd vtail 100u
xbias vtail vtail 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* enable, reset and register clock
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 6n 0 6.03n {vdd})
rrst rsts rst_n 1k
vck cks 0 pwl(0 {vdd} 6.2n {vdd} 6.23n 0 6.7n 0 6.73n {vdd} 14.2n {vdd} 14.23n 0 14.7n 0 14.73n
+ {vdd} 16.7n {vdd} 16.73n 0 17.2n 0 17.23n {vdd} 19.2n {vdd} 19.23n 0 19.7n 0 19.73n {vdd} 21.7n
+ {vdd} 21.73n 0 22.2n 0 22.23n {vdd} 24.2n {vdd} 24.23n 0 24.7n 0 24.73n {vdd} 26.7n {vdd} 26.73n
+ 0 27.2n 0 27.23n {vdd} 29.2n {vdd} 29.23n 0 29.7n 0 29.73n {vdd} 31.7n {vdd} 31.73n 0 32.2n 0
+ 32.23n {vdd} 34.2n {vdd} 34.23n 0 34.7n 0 34.73n {vdd} 36.7n {vdd} 36.73n 0 37.2n 0 37.23n {vdd}
+ 39.2n {vdd} 39.23n 0 39.7n 0 39.73n {vdd} 41.7n {vdd} 41.73n 0 42.2n 0 42.23n {vdd} 44.2n {vdd}
+ 44.23n 0 44.7n 0 44.73n {vdd} 46.7n {vdd} 46.73n 0 47.2n 0 47.23n {vdd} 49.2n {vdd} 49.23n 0
+ 49.7n 0 49.73n {vdd} 51.7n {vdd} 51.73n 0 52.2n 0 52.23n {vdd} 54.2n {vdd} 54.23n 0 54.7n 0
+ 54.73n {vdd} 56.7n {vdd} 56.73n 0 57.2n 0 57.23n {vdd} 59.2n {vdd} 59.23n 0 59.7n 0 59.73n {vdd}
+ 63n {vdd} 63.03n 0 63.5n 0 63.53n {vdd} 66.8n {vdd} 66.83n 0 67.3n 0 67.33n {vdd} 70.6n {vdd}
+ 70.63n 0 71.1n 0 71.13n {vdd} 74.4n {vdd} 74.43n 0 74.9n 0 74.93n {vdd} 78.2n {vdd} 78.23n 0
+ 78.7n 0 78.73n {vdd} 82n {vdd} 82.03n 0 82.5n 0 82.53n {vdd} 88n {vdd} 88.03n 0 88.5n 0 88.53n
+ {vdd})
rck cks ckr 100

* code segments: 0 reset to the middle code, 1 every unit off, 2-4 one binary fine unit on,
* 5-19 thermometer level 14 down to 0, 20-25 one coarse unit on, 26 every coarse unit on,
* 27 every unit on. Segments 0 and 1 are long because the amplitude, and with it the
* frequency, takes about 5 ns to settle after the start and after the jump from the middle code.
* ckr falls 0.2 ns into each segment and the code lines move 0.3 ns later, so that
* no source corner falls in the measured end of a segment
vd0 d0s 0 pwl(0 {vdd} 6.5n {vdd} 6.53n 0 14.5n 0 14.53n {vdd} 82.3n {vdd} 82.33n 0)
vd1 d1s 0 pwl(0 {vdd} 14.5n {vdd} 14.53n 0 17n 0 17.03n {vdd} 82.3n {vdd} 82.33n 0)
vd2 d2s 0 pwl(0 {vdd} 17n {vdd} 17.03n 0 19.5n 0 19.53n {vdd} 82.3n {vdd} 82.33n 0)
vd3 d3s 0 pwl(0 {vdd} 19.5n {vdd} 19.53n 0 22n 0 22.03n {vdd} 24.5n {vdd} 24.53n 0 27n 0 27.03n
+ {vdd} 29.5n {vdd} 29.53n 0 32n 0 32.03n {vdd} 34.5n {vdd} 34.53n 0 37n 0 37.03n {vdd} 39.5n {vdd}
+ 39.53n 0 42n 0 42.03n {vdd} 44.5n {vdd} 44.53n 0 47n 0 47.03n {vdd} 49.5n {vdd} 49.53n 0 52n 0
+ 52.03n {vdd} 54.5n {vdd} 54.53n 0 57n 0 57.03n {vdd} 82.3n {vdd} 82.33n 0)
vd4 d4s 0 pwl(0 {vdd} 22n {vdd} 22.03n 0 27n 0 27.03n {vdd} 32n {vdd} 32.03n 0 37n 0 37.03n {vdd}
+ 42n {vdd} 42.03n 0 47n 0 47.03n {vdd} 52n {vdd} 52.03n 0 57n 0 57.03n {vdd} 82.3n {vdd} 82.33n 0)
vd5 d5s 0 pwl(0 {vdd} 27n {vdd} 27.03n 0 37n 0 37.03n {vdd} 47n {vdd} 47.03n 0 57n 0 57.03n {vdd}
+ 82.3n {vdd} 82.33n 0)
vd6 d6s 0 pwl(0 {vdd} 37n {vdd} 37.03n 0 57n 0 57.03n {vdd} 82.3n {vdd} 82.33n 0)
vd7 d7s 0 pwl(0 {vdd} 57n {vdd} 57.03n 0 59.5n 0 59.53n {vdd} 78.5n {vdd} 78.53n 0)
vd8 d8s 0 pwl(0 {vdd} 59.5n {vdd} 59.53n 0 63.3n 0 63.33n {vdd} 78.5n {vdd} 78.53n 0)
vd9 d9s 0 pwl(0 {vdd} 63.3n {vdd} 63.33n 0 67.1n 0 67.13n {vdd} 78.5n {vdd} 78.53n 0)
vd10 d10s 0 pwl(0 {vdd} 67.1n {vdd} 67.13n 0 70.9n 0 70.93n {vdd} 78.5n {vdd} 78.53n 0)
vd11 d11s 0 pwl(0 {vdd} 70.9n {vdd} 70.93n 0 74.7n 0 74.73n {vdd} 78.5n {vdd} 78.53n 0)
vd12 d12s 0 pwl(0 {vdd} 74.7n {vdd} 74.73n 0)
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
option method=trap klu
tran 5p 90.8n 0 5p
let vd = v(p)-v(n)
let idd = -i(vsup)
wrdata dco.data vd idd xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.f0 xdut.f1 xdut.f2 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15 tsense ckr

* middle code again, 10 K warmer
let tnew = v(tsense)[0] + 10
option temp=$&tnew
tran 5p 6n 0 5p
let vd = v(p)-v(n)
wrdata dco_warm.data vd tsense
rusage totcputime
.endc
.end
