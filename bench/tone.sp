* tone.sp  whole circuit with a -1 dBFS tone at fs/128
.include $ROOT/design/samos.spice
.include $ROOT/bench/samos_rig.spice
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tone.vvp"]
.param clock_start=1u clock_pulses=0

* 16 settling conversions, about five time constants of the filter's envelope,
* then one tone period of 128
.param settled={clock_start + 16*500n}
.param finish={settled + 128*500n}
.csparam vdd={vdd}
.csparam settled={settled}
.csparam finish={finish}
.csparam vrefp_level={vrefp_level}
.csparam vrefm_level={vrefm_level}
.csparam vrefn_level={vrefn_level}
.csparam vcm_level={vcm_level}
.tran 10n {finish + 10n} 0 {max_step}

.control
save v(clk) v(out) i(vsupply) i(vrefp) i(vrefm) i(vrefn) i(vvcm)
set xtrtol=7
run

meas tran idd   avg i(vsupply) from=$&settled to=$&finish
meas tran irefp avg i(vrefp)   from=$&settled to=$&finish
meas tran irefm avg i(vrefm)   from=$&settled to=$&finish
meas tran irefn avg i(vrefn)   from=$&settled to=$&finish
meas tran ivcm  avg i(vvcm)    from=$&settled to=$&finish
let power_uw = 1e6*(abs(idd)*vdd + abs(irefp)*vrefp_level + abs(irefm)*vrefm_level + abs(irefn)*vrefn_level + abs(ivcm)*vcm_level)
let supply_ua = -1e6*idd
echo "power_uw = $&power_uw"
echo "supply_ua = $&supply_ua"

let clk = v(clk)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata tone.txt clk out
.endc
