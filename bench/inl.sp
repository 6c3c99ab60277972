* inl.sp  whole circuit applying every code once
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/once.vvp"]
.param clock_start=0.3u clock_pulses=0

* two leading zeros, then 16 coded conversions; the record ends just after
* the last one, once the next CLK edge has risen
.param finish={clock_start + 18*500n + 50n}
.tran 10n {finish} 0 {max_step}

* ------------------------------------------------------------------------------
* Pulse-area split
* ------------------------------------------------------------------------------
* The summing node, the mid reference, every bottom plate and the input pair's
* gate capacitance go into plates.txt beside the level record. The gate is
* saved from the transient, because an op ahead of it started the encoder's
* image a second time with no ports.
.control
save v(xsamos.sum) v(vrefm) @n.xsamos.xamp.xm2.nsg13_lv_pmos[cgg]
+ v(xsamos.xdac.bp_a0) v(xsamos.xdac.bp_a1) v(xsamos.xdac.bp_a2) v(xsamos.xdac.bp_a3) v(xsamos.xdac.bp_a4) v(xsamos.xdac.bp_a5) v(xsamos.xdac.bp_a6) v(xsamos.xdac.bp_a7)
+ v(xsamos.xdac.bp_a8) v(xsamos.xdac.bp_a9) v(xsamos.xdac.bp_a10) v(xsamos.xdac.bp_a11) v(xsamos.xdac.bp_a12) v(xsamos.xdac.bp_a13) v(xsamos.xdac.bp_a14) v(xsamos.xdac.bp_a15)
+ v(xsamos.xdac.bp_b0) v(xsamos.xdac.bp_b1) v(xsamos.xdac.bp_b2) v(xsamos.xdac.bp_b3) v(xsamos.xdac.bp_b4) v(xsamos.xdac.bp_b5) v(xsamos.xdac.bp_b6) v(xsamos.xdac.bp_b7)
+ v(xsamos.xdac.bp_b8) v(xsamos.xdac.bp_b9) v(xsamos.xdac.bp_b10) v(xsamos.xdac.bp_b11) v(xsamos.xdac.bp_b12) v(xsamos.xdac.bp_b13) v(xsamos.xdac.bp_b14) v(xsamos.xdac.bp_b15)
.endc

.include $ROOT/bench/levels_record.spice

.control
let sum = v(xsamos.sum)
let vrefm = v(vrefm)
let gate = @n.xsamos.xamp.xm2.nsg13_lv_pmos[cgg]
foreach unit a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
  let bp_$unit = v(xsamos.xdac.bp_$unit)
end
foreach unit b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
  let bp_$unit = v(xsamos.xdac.bp_$unit)
end
wrdata plates.txt sum vrefm gate
+ bp_a0 bp_a1 bp_a2 bp_a3 bp_a4 bp_a5 bp_a6 bp_a7
+ bp_a8 bp_a9 bp_a10 bp_a11 bp_a12 bp_a13 bp_a14 bp_a15
+ bp_b0 bp_b1 bp_b2 bp_b3 bp_b4 bp_b5 bp_b6 bp_b7
+ bp_b8 bp_b9 bp_b10 bp_b11 bp_b12 bp_b13 bp_b14 bp_b15
.endc
