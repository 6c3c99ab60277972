* ------------------------------------------------------------------------------
* samos_bias.spice  beta-multiplier bias with start-up
* ------------------------------------------------------------------------------
.subckt samos_bias VDD VSS IBIAS_CA IBIAS_FILTER

* resistor unit, trimmed for 10 uA at typ
.param unit_length=24.4u

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* PMOS mirror
xm3 nmos_gate pmos_gate VDD VDD sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; W/L 1 leaves drain headroom, 64 um2 for low flicker
xm4 pmos_gate pmos_gate VDD VDD sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; diode of branch 2, same as xm3
xm5 sense     pmos_gate VDD VDD sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; same as xm3, feeds the cascode bias

* NMOS pair with cascodes
xm1c nmos_gate cascode_gate drain_1      VSS sg13_lv_nmos w=4u  l=2u ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u  ; same unit as xm2c, so drain_1 follows drain_2
xm1  drain_1   nmos_gate    VSS          VSS sg13_lv_nmos w=8u  l=4u ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u  ; reference unit, L 4u against flicker and DIBL
xm2c pmos_gate cascode_gate drain_2      VSS sg13_lv_nmos w=4u  l=2u ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u  ; same unit as xm1c, holds drain_2 as VDD moves
xm2  drain_2   nmos_gate    resistor_top VSS sg13_lv_nmos w=64u l=4u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u  ; K = 8 units of xm1 sets I R near 80 mV

* gm-setting resistor
xr1 resistor_top resistor_mid VSS rppd w=1u l={unit_length} b=2  ; two units, about 40 kOhm for 2 uA a branch
xr2 resistor_mid VSS          VSS rppd w=1u l={unit_length} b=2  ; second unit

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
xmd sense        sense        cascode_gate VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; wide, so sense sits one low VGS above cascode_gate
xmb cascode_gate cascode_gate cascode_foot VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; quarter the density of the cascodes for a fixed margin
xr3 cascode_foot shift_1 VSS rppd w=1u l={unit_length} b=2  ; three units add 1.5 I R to the drain margin
xr4 shift_1      shift_2 VSS rppd w=1u l={unit_length} b=2  ; second unit
xr5 shift_2      VSS     VSS rppd w=1u l={unit_length} b=2  ; third unit

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While the core's cascoded branches carry less than 5 to 46 % of their running
* current (by corner), xs3 sinks less than the fixed pull-up xs2, so kick stays
* high, xs1 pulls pmos_gate down and every mirror conducts. xs3 copies xm1
* through a cascode like xm1c, so it reads the current of a cascoded branch and
* not the level of nmos_gate, which keeps most of its running charge through a
* power-down at -40 C while cascode_gate falls to 0.14 V and starves the
* branches. Once running, xs3 holds kick 4 to 22 mV above VSS, below
* resistor_top, and xs1 passes at most 0.35 nA.
xs1  pmos_gate kick         resistor_top VSS sg13_lv_nmos w=0.5u  l=4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; narrow and long for low leakage at 125 C
xs2  kick      VSS          VDD          VDD sg13_lv_pmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 34 to 131 nA over the corners, 5 to 46 % of what xs3 sinks running
xs3  kick_foot nmos_gate    VSS          VSS sg13_lv_nmos w=2u    l=4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; a quarter of xm1, sinks 0.25 to 0.80 uA running over the corners
xs3c kick      cascode_gate kick_foot    VSS sg13_lv_nmos w=1u    l=2u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; a quarter of xm1c, so xs3 conducts only as the branches do

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
xo1  drain_ca     nmos_gate    VSS          VSS sg13_lv_nmos w=40u l=4u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u  ; 5 units of xm1 for 10 uA
xo1c IBIAS_CA     cascode_gate drain_ca     VSS sg13_lv_nmos w=20u l=2u ng=10 as=6.8p  ad=6.8p  ps=46.8u pd=46.8u  ; 5 cascode units, pin may fall to 0.4 V
xo2  drain_filter nmos_gate    VSS          VSS sg13_lv_nmos w=40u l=4u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u  ; 5 units of xm1 for 10 uA
xo2c IBIAS_FILTER cascode_gate drain_filter VSS sg13_lv_nmos w=20u l=2u ng=10 as=6.8p  ad=6.8p  ps=46.8u pd=46.8u  ; 5 cascode units, pin may fall to 0.4 V

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xw1  nmos_gate    VSS  cparasitic c=20f  ; spans the core and both output mirrors
xw2  pmos_gate    VSS  cparasitic c=10f  ; short local net
xw3  cascode_gate VSS  cparasitic c=20f  ; spans the core and both output mirrors
xw4  sense        VSS  cparasitic c=5f   ; short local net
xw5  drain_1      VSS  cparasitic c=5f   ; short local net
xw6  drain_2      VSS  cparasitic c=5f   ; short local net
xw7  resistor_top VSS  cparasitic c=10f  ; runs along the resistor array
xw8  cascode_foot VSS  cparasitic c=10f  ; runs along the resistor array
xw9  kick         VSS  cparasitic c=5f   ; short local net
xw12 kick_foot    VSS  cparasitic c=5f   ; short local net
xw10 IBIAS_CA     VSS  cparasitic c=50f  ; route to the charge amplifier
xw11 IBIAS_FILTER VSS  cparasitic c=50f  ; route to the filter
.ends samos_bias
