* resistor_noise.sp  thermal noise of rsil and rppd against 4kTR

* One resistor of each kind alone, fed by an AC current and carrying no DC
* current, so that its 1/f term is zero and its density must be 4kTR.
iin_rsil 0 a_rsil dc 0 ac 1
xrsil    a_rsil 0 0 rsil w=1u l=873u b=0

iin_rppd 0 a_rppd dc 0 ac 1
xrppd    a_rppd 0 0 rppd w=1u l=24.4u b=2

* the circuit temperature, read back through a behavioural source
btemperature celsius 0 v=temper
rtemperature celsius 0 1meg

.control
op
let temperature_c = v(celsius)

* resistance from the AC impedance at 1 kHz, far below the body capacitance
ac lin 1 1k 1k
let r_rsil_kohm = mag(v(a_rsil))/1e3
let r_rppd_kohm = mag(v(a_rppd))/1e3
noise v(a_rsil) iin_rsil lin 1 1k 1k
noise v(a_rppd) iin_rppd lin 1 1k 1k

* density against 4kTR. A one-point .noise makes no integrated plot, so the
* two density plots are noise1 and noise2.
let four_kt = 4*1.380649e-23*(op1.temperature_c + 273.15)
let rsil_ratio = noise1.onoise_spectrum^2/(four_kt*1e3*ac1.r_rsil_kohm)
let rppd_ratio = noise2.onoise_spectrum^2/(four_kt*1e3*ac1.r_rppd_kohm)
let temperature_c = op1.temperature_c
let r_rsil_kohm = ac1.r_rsil_kohm
let r_rppd_kohm = ac1.r_rppd_kohm
echo "temperature_c = $&temperature_c"
echo "r_rsil_kohm = $&r_rsil_kohm"
echo "r_rppd_kohm = $&r_rppd_kohm"
echo "rsil_ratio = $&rsil_ratio"
echo "rppd_ratio = $&rppd_ratio"
let rsil_error_ppm = 1e6*(rsil_ratio - 1)
let rppd_error_ppm = 1e6*(rppd_ratio - 1)
echo "rsil_error_ppm = $&rsil_error_ppm"
echo "rppd_error_ppm = $&rppd_error_ppm"
.endc
