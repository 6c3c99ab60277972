* startup.sp  bias start-up after a 10 us supply ramp
.include $ROOT/design/samos.spice

* 0 V until 1 us, then a 10 us ramp to the corner supply, ending at 11 us
vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})

* receivers: the charge amplifier as a follower and the loaded filter
vvcm  vcm 0 0.45
xamp    vdd 0 ca_rx vcm held held samos_charge_amp
xfilter vdd 0 filter_rx vcm held out samos_filter
rload   out 0 10k
cload   out 0 20p

* current probes between the bias and its receivers
vprobe_ca     ca_rx     ibias_ca     0
vprobe_filter filter_rx ibias_filter 0
xbias vdd 0 ibias_ca ibias_filter samos_bias

.option method=gear reltol=1e-4

.control
save i(vprobe_ca) i(vprobe_filter) i(vsupply) @n.xbias.xs1.nsg13_lv_nmos[ids] @n.xbias.xs2.nsg13_lv_pmos[ids]
tran 10n 40u

let ramp_end = 11u
let failures = 0

* final values, averaged over the last 5 us
meas tran ica_end     avg i(vprobe_ca)     from=35u to=40u
meas tran ifilter_end avg i(vprobe_filter) from=35u to=40u
meas tran idd_end     avg i(vsupply)       from=35u to=40u

* A final current below 1 uA counts as a reference that never started: its
* 95 % level is never crossed, so no crossing is measured for it.
let floor = 1u
let level_ca = 0.95*ica_end
let level_filter = 0.95*ifilter_end

* last crossing of 95 %
let cross_ca = -1
let cross_filter = -1
if ica_end >= floor
  meas tran cross_ca     when i(vprobe_ca)=$&level_ca         cross=last
end
if ifilter_end >= floor
  meas tran cross_filter when i(vprobe_filter)=$&level_filter cross=last
end
if cross_ca < 0
  let failures = failures + 1
end
if cross_filter < 0
  let failures = failures + 1
end

* start-up current once running
meas tran start_s1 find @n.xbias.xs1.nsg13_lv_nmos[ids] at=39u
meas tran start_s2 find @n.xbias.xs2.nsg13_lv_pmos[ids] at=39u

* figures
let t95_ca = cross_ca - ramp_end
let t95_filter = cross_filter - ramp_end
let t95 = t95_ca
if t95_filter > t95
  let t95 = t95_filter
end
if t95 < 0
  let t95 = 0
end
let t95_us = t95*1e6
let ica_ua = ica_end*1e6
let ifilter_ua = ifilter_end*1e6
let idd_ua = -idd_end*1e6
let istartup_na = (abs(start_s1) + abs(start_s2))*1e9
if failures > 0
  * A reference that never reached 95 % within the record started at least
  * the record's length after the ramp late. That lower bound is the figure,
  * and the row fails on it.
  let t95_us = (40u - ramp_end)*1e6
  echo "Note: the bias current never reached 95 % of its final value in the record; the start-up time printed is the record's length after the ramp, a lower bound"
  echo "t95_us = $&t95_us"
else
  echo "t95_us = $&t95_us"
end
echo "ica_ua = $&ica_ua"
echo "ifilter_ua = $&ifilter_ua"
echo "idd_ua = $&idd_ua"
echo "istartup_na = $&istartup_na"
.endc
