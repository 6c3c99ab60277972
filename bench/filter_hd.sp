* filter_hd.sp  filter harmonics at -1 dBFS into the rated load
.include $ROOT/design/samos.spice

* The sine at HELD is the averaged -1 dBFS return-to-zero signal, 7.13 LSB at
* half duty, from the charge amplifier's closed-loop output impedance of 50 Ohm.
vsupply vdd 0 {vdd}
vvcm    vcm 0 0.45
vheld   held_source 0 sin(0.45 0.1114 15.625k 0 0 0)
rheld   held_source held 50
xfilter vdd 0 ibias_filter vcm held out samos_filter
rload   out 0 10k
cload   out 0 20p

* the bias, with the charge amplifier as its other receiver
xbias vdd 0 ibias_ca ibias_filter samos_bias
xamp  vdd 0 ibias_ca vcm follower follower samos_charge_amp

.option reltol=1e-5 abstol=1e-13 vntol=1e-8 rshunt=1e12

.control
* At slow_cold the operating point falls back to a transient op. ngspice's
* default of 10 us left XM7's gate in the charge amplifier, behind 20 MOhm and
* 5 pF (about 120 us), 49 mV high and the supply current at 623 uA against
* 332 uA; 2 ms in steps of at most 1 us settles it within 0.6 mV.
optran 1 1 1 1u 2m 0
* two settling periods, then one analysed period on a uniform grid
tran 10n 192u 128u 10n
linearize v(out)
let samples = length(v(out)) - 1
let x = v(out)[0,samples-1]
let angle = 2*pi*vector(samples)/samples
let a1 = 2*mean(x*cos(angle))
let b1 = 2*mean(x*sin(angle))
let a2 = 2*mean(x*cos(2*angle))
let b2 = 2*mean(x*sin(2*angle))
let a3 = 2*mean(x*cos(3*angle))
let b3 = 2*mean(x*sin(3*angle))
let h1 = sqrt(a1^2 + b1^2)
let h2 = sqrt(a2^2 + b2^2)
let h3 = sqrt(a3^2 + b3^2)
let tone_peak_mv = h1*1e3
let hd2_dbc = 20*log10(h2/h1)
let hd3_dbc = 20*log10(h3/h1)
let hd_dbc = max(hd2_dbc, hd3_dbc)
echo "tone_peak_mv = $&tone_peak_mv"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "hd_dbc = $&hd_dbc"
.endc
