* ------------------------------------------------------------------------------
* levels_record.spice  held level record of the code benches
* ------------------------------------------------------------------------------

* PH_ZERO gives the model bench, which runs the inl deck itself, the life of
* the reset's noise sample.
.control
save v(clk) v(xsamos.held) v(vcm) v(odd) v(applied0) v(applied1) v(applied2) v(applied3) v(xsamos.ph_zero)
set xtrtol=7
run
let clk = v(clk)
let held = v(xsamos.held)
let vcm = v(vcm)
let odd = v(odd)
let applied0 = v(applied0)
let applied1 = v(applied1)
let applied2 = v(applied2)
let applied3 = v(applied3)
let ph_zero = v(xsamos.ph_zero)
set wr_singlescale
set wr_vecnames
wrdata levels.txt clk held vcm odd applied0 applied1 applied2 applied3 ph_zero
.endc
