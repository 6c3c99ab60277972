* biasline.sp  bias current over the supply range
.include $ROOT/design/samos.spice

vsupply vdd 0 {vdd}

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

.option rshunt=1e12

.control
save v(vdd) i(vprobe_ca) i(vprobe_filter) i(vsupply)

* sweep in 10 mV steps, 25 points
dc vsupply 1.08 1.32 0.01
let points = length(v(vdd))
let failures = 0
if points < 25
  let failures = failures + 1
end
let nominal_ca = -1
let nominal_filter = -1
meas dc nominal_ca     find i(vprobe_ca)     at=1.2
meas dc nominal_filter find i(vprobe_filter) at=1.2
if nominal_ca <= 0
  let failures = failures + 1
end
if nominal_filter <= 0
  let failures = failures + 1
end
let spread_ca = 100*(vecmax(i(vprobe_ca)) - vecmin(i(vprobe_ca)))/nominal_ca
let spread_filter = 100*(vecmax(i(vprobe_filter)) - vecmin(i(vprobe_filter)))/nominal_filter
let variation_pct = spread_ca
if spread_filter > variation_pct
  let variation_pct = spread_filter
end
set variation = "$&variation_pct"
set variation_ca = "$&spread_ca"
set variation_filter = "$&spread_filter"
set sweep_failures = "$&failures"

* currents at the corner supply
op
let ica_ua = i(vprobe_ca)*1e6
let ifilter_ua = i(vprobe_filter)*1e6
let idd_ua = -i(vsupply)*1e6

if $sweep_failures > 0
  echo "Error: the supply sweep or its 1.20 V point is missing"
  echo "variation_pct = failed"
else
  echo "variation_pct = $variation"
end
echo "variation_ca_pct = $variation_ca"
echo "variation_filter_pct = $variation_filter"
echo "ica_ua = $&ica_ua"
echo "ifilter_ua = $&ifilter_ua"
echo "idd_ua = $&idd_ua"
.endc
