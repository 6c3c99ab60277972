* noise.sp  output noise at OUT in the zero phase, 20 Hz to 20 kHz, by block
.include $ROOT/design/samos.spice

* Static zero phase: CLK low, every unit at VREFM and the reset closed, so the
* charge amplifier's noise reaches HELD at unity gain. This is the gain that
* its flicker noise also sees in the drive phase, because the reset samples it
* every period. The drive phase's higher gain for white noise is not in this
* figure, and ngspice has no periodic noise analysis, so it is an estimate.
vsupply vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefm vrefm 0 0.5
vrefn vrefn 0 0
vvcm  vcm 0 dc 0.45 ac 1
vclock clk 0 0
xsamos vdd 0 vrefp vrefm vrefn vcm clk
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ out logic_clk samos
cwire logic_clk 0 40f

* rated load
rload out 0 10k
cload out 0 20p

.option rshunt=1e12

.control
* A summary at every point puts each device's density into noise1, which the
* bench's post groups by block. The integrated per-device totals of noise2 are
* not read, because ngspice 45 files its OSDI devices' totals under the wrong
* names.
noise v(out) vvcm dec 50 20 20k 1
setplot noise1
write noise_density.raw
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
.endc
