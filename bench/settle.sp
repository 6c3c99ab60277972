* settle.sp  whole circuit stepping 0, +7, 0, -8, 0
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/steps.vvp"]
.param clock_start=1u

xsamos vdd 0 vrefp vrefm vrefn vcm clk
+ hi_a0 hi_a1 hi_a2 hi_a3 hi_a4 hi_a5 hi_a6 hi_a7 hi_a8 hi_a9 hi_a10 hi_a11 hi_a12 hi_a13 hi_a14 hi_a15
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7 lo_a8 lo_a9 lo_a10 lo_a11 lo_a12 lo_a13 lo_a14 lo_a15
+ hi_b0 hi_b1 hi_b2 hi_b3 hi_b4 hi_b5 hi_b6 hi_b7 hi_b8 hi_b9 hi_b10 hi_b11 hi_b12 hi_b13 hi_b14 hi_b15
+ lo_b0 lo_b1 lo_b2 lo_b3 lo_b4 lo_b5 lo_b6 lo_b7 lo_b8 lo_b9 lo_b10 lo_b11 lo_b12 lo_b13 lo_b14 lo_b15
+ out logic_clk samos

* rated load
rload out 0 10k
cload out 0 20p

* two rounds of the five-conversion pattern after two leading zeros
.param finish={clock_start + 13*500n}
.tran 10n {finish} 0 {max_step}

.control
save v(clk) v(xsamos.held) v(xsamos.drv) v(vcm) v(odd) v(applied0) v(applied1) v(applied2) v(applied3)
set xtrtol=14
run
let clk = v(clk)
let held = v(xsamos.held)
let vcm = v(vcm)
let drv = v(xsamos.drv)
let odd = v(odd)
let applied0 = v(applied0)
let applied1 = v(applied1)
let applied2 = v(applied2)
let applied3 = v(applied3)
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk held drv vcm odd applied0 applied1 applied2 applied3
.endc
