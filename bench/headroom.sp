* headroom.sp  output and tail headroom with codes +7 and -8 held
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hold.vvp"]
.param clock_start=0.3u clock_pulses=0

* +7 from conversion 4 to 23 and -8 from 24, so the filter output has
* settled at each extreme by conversions 21 and 42
.param high_start={clock_start + 20*500n}
.param low_start={clock_start + 41*500n}
.param finish={clock_start + 44*500n}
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
+ @n.xsamos.xamp.xm5.nsg13_lv_pmos[vds] @n.xsamos.xamp.xm5.nsg13_lv_pmos[vdss]
+ @n.xsamos.xfilter.xamp.xmtail.nsg13_lv_pmos[vds] @n.xsamos.xfilter.xamp.xmtail.nsg13_lv_pmos[vdss]
set xtrtol=7
run

let amp_p = abs(@n.xsamos.xamp.xm6.nsg13_lv_pmos[vds]) - @n.xsamos.xamp.xm6.nsg13_lv_pmos[vdss]
let amp_n = abs(@n.xsamos.xamp.xm7.nsg13_lv_nmos[vds]) - @n.xsamos.xamp.xm7.nsg13_lv_nmos[vdss]
let filter_p = abs(@n.xsamos.xfilter.xamp.xmpullup.nsg13_lv_pmos[vds]) - @n.xsamos.xfilter.xamp.xmpullup.nsg13_lv_pmos[vdss]
let filter_n = abs(@n.xsamos.xfilter.xamp.xmpulldown.nsg13_lv_nmos[vds]) - @n.xsamos.xfilter.xamp.xmpulldown.nsg13_lv_nmos[vdss]
let amp_tail = abs(@n.xsamos.xamp.xm5.nsg13_lv_pmos[vds]) - @n.xsamos.xamp.xm5.nsg13_lv_pmos[vdss]
let filter_tail = abs(@n.xsamos.xfilter.xamp.xmtail.nsg13_lv_pmos[vds]) - @n.xsamos.xfilter.xamp.xmtail.nsg13_lv_pmos[vdss]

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
meas tran amp_tail_high find amp_tail at=$&high_end
meas tran amp_tail_low find amp_tail at=$&low_end
meas tran filter_tail_high min filter_tail from=$&high_start to=$&low_start
meas tran filter_tail_low min filter_tail from=$&low_start to=$&finish
meas tran out_high max v(out) from=$&high_start to=$&low_start
meas tran out_low min v(out) from=$&low_start to=$&finish

let amp_margin = min(min(amp_p_high, amp_n_high), min(amp_p_low, amp_n_low))
let filter_margin = min(min(filter_p_high, filter_n_high), min(filter_p_low, filter_n_low))
let amp_headroom_mv = 1e3*amp_margin
let filter_headroom_mv = 1e3*filter_margin
let headroom_mv = 1e3*min(amp_margin, filter_margin)
let amp_tail_mv = 1e3*min(amp_tail_high, amp_tail_low)
let filter_tail_mv = 1e3*min(filter_tail_high, filter_tail_low)
let input_headroom_mv = min(amp_tail_mv, filter_tail_mv)
echo "amp_headroom_mv = $&amp_headroom_mv"
echo "filter_headroom_mv = $&filter_headroom_mv"
echo "headroom_mv = $&headroom_mv"
echo "amp_tail_mv = $&amp_tail_mv"
echo "filter_tail_mv = $&filter_tail_mv"
echo "input_headroom_mv = $&input_headroom_mv"
.endc
