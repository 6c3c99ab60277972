* filter_hd.sp  filter harmonics at -1 dBFS into the rated load
.include $ROOT/design/samos.spice

* The sine at HELD is the averaged -1 dBFS return-to-zero signal, 7.13 LSB at
* half duty, from the charge amplifier's closed-loop output impedance of 50 Ohm.
.param tone_hz=15.625k
vsupply vdd 0 {vdd}
vvcm    vcm 0 0.45
vheld   held_source 0 sin(0.45 0.1114 {tone_hz} 0 0 0)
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

* The top of the audio band (tone 1) and its bottom (tone 2). Each record
* settles, then one period is analysed on a uniform grid. At 20 Hz the op-amp's
* whole DC gain is in the loop, and 20 us steps still resolve the ninth harmonic.
foreach tone 1 2
  if $tone eq 2
    alterparam tone_hz=20
    reset
    tran 20u 55m 5m 20u
  else
    tran 10n 192u 128u 10n
  end
  linearize v(out)
  let samples = length(v(out)) - 1
  let x = v(out)[0,samples-1]
  let angle = 2*pi*vector(samples)/samples
  let power = vector(10)
  let k = 1
  while k <= 9
    let power[k] = (2*mean(x*cos(k*angle)))^2 + (2*mean(x*sin(k*angle)))^2
    let k = k + 1
  end
  let hd2_dbc = 10*log10(power[2]/power[1])
  let hd3_dbc = 10*log10(power[3]/power[1])
  if $tone eq 1
    let tone_peak_mv = 1e3*sqrt(power[1])
    let hd_dbc = max(hd2_dbc, hd3_dbc)
    echo "tone_peak_mv = $&tone_peak_mv"
    echo "hd2_dbc = $&hd2_dbc"
    echo "hd3_dbc = $&hd3_dbc"
    echo "hd_dbc = $&hd_dbc"
  else
    let low_peak_mv = 1e3*sqrt(power[1])
    let low_hd2_dbc = hd2_dbc
    let low_hd3_dbc = hd3_dbc
    let low_thd_db = 10*log10(8*mean(power[2,9])/power[1])
    echo "low_peak_mv = $&low_peak_mv"
    echo "low_hd2_dbc = $&low_hd2_dbc"
    echo "low_hd3_dbc = $&low_hd3_dbc"
    echo "low_thd_db = $&low_thd_db"
  end
end
.endc
