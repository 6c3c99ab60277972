* startup.sp  bias start-up after a 10 us supply ramp, first from 0 V on every
* node and again after a short power-down
.include $ROOT/design/samos.spice

* VDD through 1 Ohm: 0 V until 1 us, then a 10 us ramp to the corner supply,
* ending at 11 us; down in 1 us at 40 us, off for 20 us, and a second 10 us ramp,
* ending at 71 us. With the supply off only leakage discharges the core, slowly at
* -40 C, so the second start begins from whatever charge the power-down leaves.
vsupply vdd_source 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 41u 0 61u 0 71u {vdd})
rsupply vdd_source vdd 1

* receivers: the charge amplifier in its zero phase (SUM tied to HELD) and the
* filter with the rated load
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
tran 10n 100u

* Each start is judged in its own window, from before its ramp to the end of
* its record, and against its own final values, averaged over that window's
* last 5 us. Index 0 is the first start, index 1 the start after power-down.
let ramp_end     = vector(2)
let window_start = vector(2)
let window_end   = vector(2)
let ramp_end[0] = 11u
let ramp_end[1] = 71u
let window_start[0] = 0
let window_start[1] = 41u
let window_end[0] = 40u
let window_end[1] = 100u
let t95_start = vector(2)

* A final current below 1 uA counts as a reference that never started: its
* 95 % level is never crossed, so no crossing is measured for it.
let floor = 1u
let start = 0
while start < 2
  let from = window_start[start]
  let to = window_end[start]
  let tail = to - 5u
  let ica_end = 0
  let ifilter_end = 0
  meas tran ica_end     avg i(vprobe_ca)     from=$&tail to=$&to
  meas tran ifilter_end avg i(vprobe_filter) from=$&tail to=$&to
  let level_ca = 0.95*ica_end
  let level_filter = 0.95*ifilter_end

  * last crossing of 95 % within the window
  let cross_ca = -1
  let cross_filter = -1
  if ica_end >= floor
    meas tran cross_ca     when i(vprobe_ca)=$&level_ca         from=$&from to=$&to cross=last
  end
  if ifilter_end >= floor
    meas tran cross_filter when i(vprobe_filter)=$&level_filter from=$&from to=$&to cross=last
  end
  let t95 = cross_ca - ramp_end[start]
  if cross_filter - ramp_end[start] > t95
    let t95 = cross_filter - ramp_end[start]
  end
  if t95 < 0
    let t95 = 0
  end
  if cross_ca < 0 | cross_filter < 0
    * A reference that never reached 95 % within the window started at least
    * the window's length after the ramp late. That lower bound is the figure,
    * and the row fails on it.
    let t95 = to - ramp_end[start]
    echo "Note: a bias current of start $&start never reached 95 % of its final value in its window; its start-up time printed is the window's length after the ramp, a lower bound"
  end
  let t95_start[start] = t95*1e6
  if start = 0
    let ica_ua = ica_end*1e6
    let ifilter_ua = ifilter_end*1e6
  end
  let start = start + 1
end

* supply current and start-up current once running, at the end of the first start
meas tran idd_end  avg i(vsupply) from=35u to=40u
meas tran start_s1 find @n.xbias.xs1.nsg13_lv_nmos[ids] at=39u
meas tran start_s2 find @n.xbias.xs2.nsg13_lv_pmos[ids] at=39u

* figures
let t95_us = t95_start[0]
let t95_restart_us = t95_start[1]
let idd_ua = -idd_end*1e6
let istartup_na = (abs(start_s1) + abs(start_s2))*1e9
echo "t95_us = $&t95_us"
echo "t95_restart_us = $&t95_restart_us"
echo "ica_ua = $&ica_ua"
echo "ifilter_ua = $&ifilter_ua"
echo "idd_ua = $&idd_ua"
echo "istartup_na = $&istartup_na"
.endc
