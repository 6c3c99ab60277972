* ------------------------------------------------------------------------------
* samos_rig.spice  whole circuit with supplies, clock and encoder
* ------------------------------------------------------------------------------
* The deck defines .model cosim (the encoder image) and .param clock_start and
* clock_pulses (the number of clock periods, 0 for a clock that never stops).

* ------------------------------------------------------------------------------
* Circuit and rated load
* ------------------------------------------------------------------------------
xsamos vdd 0 vrefp vrefm vrefn vcm clk
+ hi_a0 hi_a1 hi_a2 hi_a3 hi_a4 hi_a5 hi_a6 hi_a7 hi_a8 hi_a9 hi_a10 hi_a11 hi_a12 hi_a13 hi_a14 hi_a15
+ lo_a0 lo_a1 lo_a2 lo_a3 lo_a4 lo_a5 lo_a6 lo_a7 lo_a8 lo_a9 lo_a10 lo_a11 lo_a12 lo_a13 lo_a14 lo_a15
+ hi_b0 hi_b1 hi_b2 hi_b3 hi_b4 hi_b5 hi_b6 hi_b7 hi_b8 hi_b9 hi_b10 hi_b11 hi_b12 hi_b13 hi_b14 hi_b15
+ lo_b0 lo_b1 lo_b2 lo_b3 lo_b4 lo_b5 lo_b6 lo_b7 lo_b8 lo_b9 lo_b10 lo_b11 lo_b12 lo_b13 lo_b14 lo_b15
+ out logic_clk samos

* rated load
rload out 0 10k
cload out 0 20p

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
.param vrefp_level=1.0 vrefm_level=0.5 vrefn_level=0 vcm_level=0.45

vsupply vdd_source   0 {vdd}
rsupply vdd_source   vdd   1
vrefp   vrefp_source 0 {vrefp_level}
rrefp   vrefp_source vrefp 10
vrefm   vrefm_source 0 {vrefm_level}
rrefm   vrefm_source vrefm 10
vrefn   vrefn_source 0 {vrefn_level}
rrefn   vrefn_source vrefn 10
vvcm    vcm_source   0 {vcm_level}
rvcm    vcm_source   vcm   1k
cvcm    vcm          0     10p

* ------------------------------------------------------------------------------
* Clock and encoder reset
* ------------------------------------------------------------------------------
vclock clk_source 0 pulse(0 {vdd} {clock_start} 1n 1n 249n 500n {clock_pulses})
rclock clk_source clk 500
* The reset pulses low after a high start, because d_cosim passes no edge at
* time zero and the registers would otherwise stay unknown.
vreset rst_source 0 pwl(0 {vdd} 50n {vdd} 51n 0 200n 0 201n {vdd})

* ------------------------------------------------------------------------------
* Simulator aids
* ------------------------------------------------------------------------------
* The kit's transistors are OSDI models, which start Newton's iteration from
* the last solution, and a retry after a failed step from the failed iterate.
* A step of several ns across a fast event (a delayed phase edge, or the
* charge amplifier leaving its slew) can fail so, and then no shorter step
* converges. Three aids keep the steps short there:
* - a longest step of max_step, which each deck passes to .tran;
* - breakpoints where the delayed edges fall at any corner, so that a step
*   restarts at first order there: 0.5 ns apart over the 20 ns after CLK
*   rises (1 ns stopped the headroom record at fast_cold at the mid gates'
*   opening, 6.4 ns after a rise), then 1 ns apart to 52 ns, and 1 ns apart
*   over the 44 ns after it falls, which take in the last unit group's
*   edges at every corner (2 ns after a rise stopped the headroom
*   record at fast_cold 11 ns after a rise; 2 ns after a fall stopped three of
*   the eight mismatch samples of the inl bench at the mid gates' return edge,
*   and the settle record at slow_cold 19 ns after a fall). The points that
*   also lay over the rest of the return cost the tone record a sixth of its
*   time and were dropped;
* - the decks' xtrtol of 7, the plain-circuit default (ngspice would cut trtol to 1
*   for XSPICE); 14 stopped one mismatch sample of the inl bench.
* The source drives only its own resistor.
.param max_step=2n
vbreak break 0 pwl(0n 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0 12.5n 1 13n 0 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0 16.5n 1 17n 0 17.5n 1 18n 0 18.5n 1 19n 0 19.5n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1 36n 0 37n 1 38n 0 39n 1 40n 0 41n 1 42n 0 43n 1 44n 0 45n 1 46n 0 47n 1 48n 0 49n 1 50n 0 51n 1 52n 0 250n 0 251n 1 252n 0 253n 1 254n 0 255n 1 256n 0 257n 1 258n 0 259n 1 260n 0 261n 1 262n 0 263n 1 264n 0 265n 1 266n 0 267n 1 268n 0 269n 1 270n 0 271n 1 272n 0 273n 1 274n 0 275n 1 276n 0 277n 1 278n 0 279n 1 280n 0 281n 1 282n 0 283n 1 284n 0 285n 1 286n 0 287n 1 288n 0 289n 1 290n 0 291n 1 292n 0 293n 1 294n 0 500n 0) r=0 td={clock_start}
rbreak break 0 1k

* Gear integration, because trapezoidal steps ring on the stiff nodes inside
* cap_cmim and stopped some runs. rshunt lets the operating point converge at
* slow_cold; its 1 pS per node is far below the summing node's own leakage.
.option klu method=gear rshunt=1e12

* ------------------------------------------------------------------------------
* Encoder through d_cosim
* ------------------------------------------------------------------------------
* Equal thresholds, because a band between them passes unknown states that
* Icarus counts as extra clock edges.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n

ainputs [clk logic_clk rst_source] [d_clk d_logic_clk d_rst_n] to_digital
acosim [d_clk d_logic_clk d_rst_n]
+ [d_hi_a15 d_hi_a14 d_hi_a13 d_hi_a12 d_hi_a11 d_hi_a10 d_hi_a9 d_hi_a8 d_hi_a7 d_hi_a6 d_hi_a5 d_hi_a4 d_hi_a3 d_hi_a2 d_hi_a1 d_hi_a0
+ d_lo_a15 d_lo_a14 d_lo_a13 d_lo_a12 d_lo_a11 d_lo_a10 d_lo_a9 d_lo_a8 d_lo_a7 d_lo_a6 d_lo_a5 d_lo_a4 d_lo_a3 d_lo_a2 d_lo_a1 d_lo_a0
+ d_hi_b15 d_hi_b14 d_hi_b13 d_hi_b12 d_hi_b11 d_hi_b10 d_hi_b9 d_hi_b8 d_hi_b7 d_hi_b6 d_hi_b5 d_hi_b4 d_hi_b3 d_hi_b2 d_hi_b1 d_hi_b0
+ d_lo_b15 d_lo_b14 d_lo_b13 d_lo_b12 d_lo_b11 d_lo_b10 d_lo_b9 d_lo_b8 d_lo_b7 d_lo_b6 d_lo_b5 d_lo_b4 d_lo_b3 d_lo_b2 d_lo_b1 d_lo_b0
+ d_applied3 d_applied2 d_applied1 d_applied0 d_odd] cosim

* encoder outputs into the DAC through 2 kOhm
abits0 [d_hi_a0 d_hi_a1 d_hi_a2 d_hi_a3 d_hi_a4 d_hi_a5 d_hi_a6 d_hi_a7 d_hi_a8 d_hi_a9 d_hi_a10 d_hi_a11 d_hi_a12 d_hi_a13 d_hi_a14 d_hi_a15]
+ [hi_a0_source hi_a1_source hi_a2_source hi_a3_source hi_a4_source hi_a5_source hi_a6_source hi_a7_source hi_a8_source hi_a9_source hi_a10_source hi_a11_source hi_a12_source hi_a13_source hi_a14_source hi_a15_source] to_analog
abits1 [d_lo_a0 d_lo_a1 d_lo_a2 d_lo_a3 d_lo_a4 d_lo_a5 d_lo_a6 d_lo_a7 d_lo_a8 d_lo_a9 d_lo_a10 d_lo_a11 d_lo_a12 d_lo_a13 d_lo_a14 d_lo_a15]
+ [lo_a0_source lo_a1_source lo_a2_source lo_a3_source lo_a4_source lo_a5_source lo_a6_source lo_a7_source lo_a8_source lo_a9_source lo_a10_source lo_a11_source lo_a12_source lo_a13_source lo_a14_source lo_a15_source] to_analog
abits2 [d_hi_b0 d_hi_b1 d_hi_b2 d_hi_b3 d_hi_b4 d_hi_b5 d_hi_b6 d_hi_b7 d_hi_b8 d_hi_b9 d_hi_b10 d_hi_b11 d_hi_b12 d_hi_b13 d_hi_b14 d_hi_b15]
+ [hi_b0_source hi_b1_source hi_b2_source hi_b3_source hi_b4_source hi_b5_source hi_b6_source hi_b7_source hi_b8_source hi_b9_source hi_b10_source hi_b11_source hi_b12_source hi_b13_source hi_b14_source hi_b15_source] to_analog
abits3 [d_lo_b0 d_lo_b1 d_lo_b2 d_lo_b3 d_lo_b4 d_lo_b5 d_lo_b6 d_lo_b7 d_lo_b8 d_lo_b9 d_lo_b10 d_lo_b11 d_lo_b12 d_lo_b13 d_lo_b14 d_lo_b15]
+ [lo_b0_source lo_b1_source lo_b2_source lo_b3_source lo_b4_source lo_b5_source lo_b6_source lo_b7_source lo_b8_source lo_b9_source lo_b10_source lo_b11_source lo_b12_source lo_b13_source lo_b14_source lo_b15_source] to_analog
rhi_a0 hi_a0_source hi_a0 2k
rhi_a1 hi_a1_source hi_a1 2k
rhi_a2 hi_a2_source hi_a2 2k
rhi_a3 hi_a3_source hi_a3 2k
rhi_a4 hi_a4_source hi_a4 2k
rhi_a5 hi_a5_source hi_a5 2k
rhi_a6 hi_a6_source hi_a6 2k
rhi_a7 hi_a7_source hi_a7 2k
rhi_a8 hi_a8_source hi_a8 2k
rhi_a9 hi_a9_source hi_a9 2k
rhi_a10 hi_a10_source hi_a10 2k
rhi_a11 hi_a11_source hi_a11 2k
rhi_a12 hi_a12_source hi_a12 2k
rhi_a13 hi_a13_source hi_a13 2k
rhi_a14 hi_a14_source hi_a14 2k
rhi_a15 hi_a15_source hi_a15 2k
rlo_a0 lo_a0_source lo_a0 2k
rlo_a1 lo_a1_source lo_a1 2k
rlo_a2 lo_a2_source lo_a2 2k
rlo_a3 lo_a3_source lo_a3 2k
rlo_a4 lo_a4_source lo_a4 2k
rlo_a5 lo_a5_source lo_a5 2k
rlo_a6 lo_a6_source lo_a6 2k
rlo_a7 lo_a7_source lo_a7 2k
rlo_a8 lo_a8_source lo_a8 2k
rlo_a9 lo_a9_source lo_a9 2k
rlo_a10 lo_a10_source lo_a10 2k
rlo_a11 lo_a11_source lo_a11 2k
rlo_a12 lo_a12_source lo_a12 2k
rlo_a13 lo_a13_source lo_a13 2k
rlo_a14 lo_a14_source lo_a14 2k
rlo_a15 lo_a15_source lo_a15 2k
rhi_b0 hi_b0_source hi_b0 2k
rhi_b1 hi_b1_source hi_b1 2k
rhi_b2 hi_b2_source hi_b2 2k
rhi_b3 hi_b3_source hi_b3 2k
rhi_b4 hi_b4_source hi_b4 2k
rhi_b5 hi_b5_source hi_b5 2k
rhi_b6 hi_b6_source hi_b6 2k
rhi_b7 hi_b7_source hi_b7 2k
rhi_b8 hi_b8_source hi_b8 2k
rhi_b9 hi_b9_source hi_b9 2k
rhi_b10 hi_b10_source hi_b10 2k
rhi_b11 hi_b11_source hi_b11 2k
rhi_b12 hi_b12_source hi_b12 2k
rhi_b13 hi_b13_source hi_b13 2k
rhi_b14 hi_b14_source hi_b14 2k
rhi_b15 hi_b15_source hi_b15 2k
rlo_b0 lo_b0_source lo_b0 2k
rlo_b1 lo_b1_source lo_b1 2k
rlo_b2 lo_b2_source lo_b2 2k
rlo_b3 lo_b3_source lo_b3 2k
rlo_b4 lo_b4_source lo_b4 2k
rlo_b5 lo_b5_source lo_b5 2k
rlo_b6 lo_b6_source lo_b6 2k
rlo_b7 lo_b7_source lo_b7 2k
rlo_b8 lo_b8_source lo_b8 2k
rlo_b9 lo_b9_source lo_b9 2k
rlo_b10 lo_b10_source lo_b10 2k
rlo_b11 lo_b11_source lo_b11 2k
rlo_b12 lo_b12_source lo_b12 2k
rlo_b13 lo_b13_source lo_b13 2k
rlo_b14 lo_b14_source lo_b14 2k
rlo_b15 lo_b15_source lo_b15 2k

* the code and parity of each conversion, for the measurements
aobserve [d_applied3 d_applied2 d_applied1 d_applied0 d_odd] [applied3 applied2 applied1 applied0 odd] to_analog
