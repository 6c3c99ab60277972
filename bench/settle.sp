* settle.sp  whole circuit stepping 0, +7, 0, -8, 0, with residues
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/steps.vvp"]
.param clock_start=1u clock_pulses=0

* two rounds of the five-conversion pattern after two leading zeros
.param finish={clock_start + 13*500n}
.tran 10n {finish} 0 {max_step}

.control
save v(clk) v(xsamos.held) v(xsamos.drv) v(vcm) v(vrefm) v(odd) v(applied0) v(applied1) v(applied2) v(applied3)
+ v(xsamos.xdac.bp_a0) v(xsamos.xdac.bp_a1) v(xsamos.xdac.bp_a2) v(xsamos.xdac.bp_a3) v(xsamos.xdac.bp_a4) v(xsamos.xdac.bp_a5) v(xsamos.xdac.bp_a6) v(xsamos.xdac.bp_a7)
+ v(xsamos.xdac.bp_a8) v(xsamos.xdac.bp_a9) v(xsamos.xdac.bp_a10) v(xsamos.xdac.bp_a11) v(xsamos.xdac.bp_a12) v(xsamos.xdac.bp_a13) v(xsamos.xdac.bp_a14) v(xsamos.xdac.bp_a15)
+ v(xsamos.xdac.bp_b0) v(xsamos.xdac.bp_b1) v(xsamos.xdac.bp_b2) v(xsamos.xdac.bp_b3) v(xsamos.xdac.bp_b4) v(xsamos.xdac.bp_b5) v(xsamos.xdac.bp_b6) v(xsamos.xdac.bp_b7)
+ v(xsamos.xdac.bp_b8) v(xsamos.xdac.bp_b9) v(xsamos.xdac.bp_b10) v(xsamos.xdac.bp_b11) v(xsamos.xdac.bp_b12) v(xsamos.xdac.bp_b13) v(xsamos.xdac.bp_b14) v(xsamos.xdac.bp_b15)
set xtrtol=7
run
let clk = v(clk)
let held = v(xsamos.held)
let vcm = v(vcm)
let drv = v(xsamos.drv)
let vrefm = v(vrefm)
foreach unit a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
  let bp_$unit = v(xsamos.xdac.bp_$unit)
end
foreach unit b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
  let bp_$unit = v(xsamos.xdac.bp_$unit)
end
let odd = v(odd)
let applied0 = v(applied0)
let applied1 = v(applied1)
let applied2 = v(applied2)
let applied3 = v(applied3)
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk held drv vcm vrefm odd applied0 applied1 applied2 applied3
+ bp_a0 bp_a1 bp_a2 bp_a3 bp_a4 bp_a5 bp_a6 bp_a7
+ bp_a8 bp_a9 bp_a10 bp_a11 bp_a12 bp_a13 bp_a14 bp_a15
+ bp_b0 bp_b1 bp_b2 bp_b3 bp_b4 bp_b5 bp_b6 bp_b7
+ bp_b8 bp_b9 bp_b10 bp_b11 bp_b12 bp_b13 bp_b14 bp_b15
.endc
