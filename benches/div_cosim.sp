div_cosim: divider with the co-simulated modulator at ratio 40.3

.include ../cells/div.sp
.include mash_cosim.inc
.model mash d_cosim simulation="$ROOT/build/mash/mash111_cosim.so" delay=10p

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* 403 MHz input through 50 ohm
vfin fsrc 0 pulse(0 {vdd} 0.2n 50p 50p 1.1907n 2.4814n)
rfin fsrc fin 50

* reset released at 0
vrst rst 0 pwl(0 {vdd} 50p 0)

xdiv fin rst p4 p3 p2 p1 p0 fdiv vdd 0 div
xmash fdiv rst p4 p3 p2 p1 p0 vddd 0 mash_cosim

* pfd input and wiring on fdiv
cfdiv fdiv 0 10f

.control
save fin fdiv p4 p3 p2 p1 p0 xdiv.f4 xdiv.mod4 vdd#branch
tran 0.1n 3u
meas tran idd avg i(vdd) from=0.5u to=3u
let divider_current_ua = -1e6 * idd
print divider_current_ua
wrdata div_cosim.dat v(fin) v(fdiv) v(p4) v(p3) v(p2) v(p1) v(p0) v(xdiv.f4) v(xdiv.mod4)
.endc

.end
