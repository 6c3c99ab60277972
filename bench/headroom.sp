* headroom.sp  output-device headroom with code +7 and code -8 held
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hold.vvp"]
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

* +7 from conversion 2 to 25 and -8 from 26 to 49, so the filter output has
* settled at each extreme by conversions 20 and 45
.param high_start={clock_start + 20*500n}
.param low_start={clock_start + 45*500n}
.param finish={clock_start + 50*500n}
.csparam high_start={high_start}
.csparam low_start={low_start}
.csparam finish={finish}
.tran 10n {finish} 0 {max_step}

.control
save v(xsamos.held) v(out)
+ @n.xsamos.xamp.xm6.nsg13_lv_pmos[vds] @n.xsamos.xamp.xm6.nsg13_lv_pmos[vdss]
+ @n.xsamos.xamp.xm7.nsg13_lv_nmos[vds] @n.xsamos.xamp.xm7.nsg13_lv_nmos[vdss]
+ @n.xsamos.xfilter.xamp.xmpullup.nsg13_lv_pmos[vds] @n.xsamos.xfilter.xamp.xmpullup.nsg13_lv_pmos[vdss]
+ @n.xsamos.xfilter.xamp.xmpulldown.nsg13_lv_nmos[vds] @n.xsamos.xfilter.xamp.xmpulldown.nsg13_lv_nmos[vdss]
set xtrtol=14
run

let amp_p = abs(@n.xsamos.xamp.xm6.nsg13_lv_pmos[vds]) - @n.xsamos.xamp.xm6.nsg13_lv_pmos[vdss]
let amp_n = abs(@n.xsamos.xamp.xm7.nsg13_lv_nmos[vds]) - @n.xsamos.xamp.xm7.nsg13_lv_nmos[vdss]
let filter_p = abs(@n.xsamos.xfilter.xamp.xmpullup.nsg13_lv_pmos[vds]) - @n.xsamos.xfilter.xamp.xmpullup.nsg13_lv_pmos[vdss]
let filter_n = abs(@n.xsamos.xfilter.xamp.xmpulldown.nsg13_lv_nmos[vds]) - @n.xsamos.xfilter.xamp.xmpulldown.nsg13_lv_nmos[vdss]

* the charge amplifier at the end of the drive, the filter over whole periods
let high_end = high_start + 245n
let low_end = low_start + 245n
meas tran held_high find v(xsamos.held) at=$&high_end
meas tran held_low find v(xsamos.held) at=$&low_end
meas tran amp_p_high find amp_p at=$&high_end
meas tran amp_n_high find amp_n at=$&high_end
meas tran amp_p_low find amp_p at=$&low_end
meas tran amp_n_low find amp_n at=$&low_end
meas tran filter_p_high min filter_p from=$&high_start to=$&low_start
meas tran filter_n_high min filter_n from=$&high_start to=$&low_start
meas tran filter_p_low min filter_p from=$&low_start to=$&finish
meas tran filter_n_low min filter_n from=$&low_start to=$&finish
meas tran out_high max v(out) from=$&high_start to=$&low_start
meas tran out_low min v(out) from=$&low_start to=$&finish

let amp_margin = min(min(amp_p_high, amp_n_high), min(amp_p_low, amp_n_low))
let filter_margin = min(min(filter_p_high, filter_n_high), min(filter_p_low, filter_n_low))
let amp_headroom_mv = 1e3*amp_margin
let filter_headroom_mv = 1e3*filter_margin
let headroom_mv = 1e3*min(amp_margin, filter_margin)
echo "amp_headroom_mv = $&amp_headroom_mv"
echo "filter_headroom_mv = $&filter_headroom_mv"
echo "headroom_mv = $&headroom_mv"
.endc
