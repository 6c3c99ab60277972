* ------------------------------------------------------------------------------
* samos_dac.spice  split capacitor array and its unit drivers
* ------------------------------------------------------------------------------
* ------------------------------------------------------------------------------
* Unit driver
* ------------------------------------------------------------------------------
* Each drive path is a series pair, one device gated by the unit's code bit
* and one by its group's global line, so the global edges set every drive
* edge. HI drives the bottom plate to VREFP and LO to VREFN while DRV is high.
* The mid gate returns the plate to VREFM while SEL is low. A gate of the
* unit's own opens it only while SEL is high and the unit is selected, so an
* idle unit stays on VREFM through its mid gate for the whole conversion.
* SEL spans DRV by one delay of the phase generator, at least 3 ns, on both
* edges.
.subckt samos_dac_unit HI LO SEL DRV DRVB BP VREFP VREFM VREFN VDD VSS

* code bit complement
xhibn hib HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhibp hib HI VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mid gate control, mgn = not (SEL and (HI or LO)), mgp its complement
xogs  mgn  SEL  ogm   VSS sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ fast opening edge; one finger, as the drawn logic rows take
xogh  ogm  HI   VSS   VSS sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xogl  ogm  LO   VSS   VSS sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xops  mgn  SEL  VDD   VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ sets the return edge alone
xoph  mgn  HI   opm   VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ static hold of an idle unit
xopl  opm  LO   VDD   VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn  mgp  mgn  VSS   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ opens the mid PMOS soon after the NMOS at the return
xmgp  mgp  mgn  VDD   VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* drive to VREFP and VREFN
* The globally gated devices sit on the reference side, so that their gate
* edges reach only the plates of the selected units.
xuph  BP   hib  upm   VDD sg13_lv_pmos w=12u ng=4 l=0.13u as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ with xupd 550 Ohm at slow_hot
xupd  upm  DRVB VREFP VDD sg13_lv_pmos w=12u ng=4 l=0.13u as=3.18p ad=2.28p ps=20.12u pd=13.52u
xdnl  BP   LO   dnm   VSS sg13_lv_nmos w=15u ng=2 l=0.13u as=5.1p ad=2.85p ps=31.36u pd=15.76u    $ xdnd charge at the end of the drive matches that of xupd
xdnd  dnm  DRV  VREFN VSS sg13_lv_nmos w=15u ng=2 l=0.13u as=5.1p ad=2.85p ps=31.36u pd=15.76u

* return to VREFM
* The NMOS returns a plate from VREFN and the PMOS one from VREFP. While a
* selected plate floats between its mid gate opening and its driver closing,
* the falling mgn leaves the mid NMOS charge on it and the rising mgp the mid
* PMOS and dummy charges; the dummy's width sets their sum, which shows as a
* difference of the up and down areas (design notes, section 5).
xmidn BP   mgn  VREFM VSS sg13_lv_nmos w=32u ng=8 l=0.13u as=7.28p ad=6.08p ps=43.64u pd=35.04u   $ VGS of VDD from VREFN
xmidp BP   mgp  VREFM VDD sg13_lv_pmos w=26.4u ng=6 l=0.13u as=6.336p ad=5.016p ps=38.08u pd=28.68u  $ VSG of 1 V from VREFP; wide, so that an up plate returns about as fast at 1.08 V, where the NMOS helps little
xmidd BP   mgp  BP    VSS sg13_lv_nmos w=2.2u ng=2 l=0.13u as=0.748p ad=0.418p ps=5.76u pd=2.96u     $ set on the extracted array: up and down areas agree at typ, slow_cold and fast_cold
.ends samos_dac_unit

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
.subckt samos_dac VDD VSS VREFP VREFM VREFN SEL0 SEL1 SEL2 SEL3 DRV0 DRV1 DRV2 DRV3 DRVB0 DRVB1 DRVB2 DRVB3
+ HI_A0 HI_A1 HI_A2 HI_A3 HI_A4 HI_A5 HI_A6 HI_A7 HI_A8 HI_A9 HI_A10 HI_A11 HI_A12 HI_A13 HI_A14 HI_A15
+ LO_A0 LO_A1 LO_A2 LO_A3 LO_A4 LO_A5 LO_A6 LO_A7 LO_A8 LO_A9 LO_A10 LO_A11 LO_A12 LO_A13 LO_A14 LO_A15
+ HI_B0 HI_B1 HI_B2 HI_B3 HI_B4 HI_B5 HI_B6 HI_B7 HI_B8 HI_B9 HI_B10 HI_B11 HI_B12 HI_B13 HI_B14 HI_B15
+ LO_B0 LO_B1 LO_B2 LO_B3 LO_B4 LO_B5 LO_B6 LO_B7 LO_B8 LO_B9 LO_B10 LO_B11 LO_B12 LO_B13 LO_B14 LO_B15
+ SUM HELD

* unit drivers, sub-array A then B; group g = unit index mod 4 takes lines g
xunit_a0  HI_A0  LO_A0  SEL0 DRV0 DRVB0 BP_A0  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a1  HI_A1  LO_A1  SEL1 DRV1 DRVB1 BP_A1  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a2  HI_A2  LO_A2  SEL2 DRV2 DRVB2 BP_A2  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a3  HI_A3  LO_A3  SEL3 DRV3 DRVB3 BP_A3  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a4  HI_A4  LO_A4  SEL0 DRV0 DRVB0 BP_A4  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a5  HI_A5  LO_A5  SEL1 DRV1 DRVB1 BP_A5  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a6  HI_A6  LO_A6  SEL2 DRV2 DRVB2 BP_A6  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a7  HI_A7  LO_A7  SEL3 DRV3 DRVB3 BP_A7  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a8  HI_A8  LO_A8  SEL0 DRV0 DRVB0 BP_A8  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a9  HI_A9  LO_A9  SEL1 DRV1 DRVB1 BP_A9  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a10 HI_A10 LO_A10 SEL2 DRV2 DRVB2 BP_A10 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a11 HI_A11 LO_A11 SEL3 DRV3 DRVB3 BP_A11 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a12 HI_A12 LO_A12 SEL0 DRV0 DRVB0 BP_A12 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a13 HI_A13 LO_A13 SEL1 DRV1 DRVB1 BP_A13 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a14 HI_A14 LO_A14 SEL2 DRV2 DRVB2 BP_A14 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_a15 HI_A15 LO_A15 SEL3 DRV3 DRVB3 BP_A15 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b0  HI_B0  LO_B0  SEL0 DRV0 DRVB0 BP_B0  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b1  HI_B1  LO_B1  SEL1 DRV1 DRVB1 BP_B1  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b2  HI_B2  LO_B2  SEL2 DRV2 DRVB2 BP_B2  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b3  HI_B3  LO_B3  SEL3 DRV3 DRVB3 BP_B3  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b4  HI_B4  LO_B4  SEL0 DRV0 DRVB0 BP_B4  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b5  HI_B5  LO_B5  SEL1 DRV1 DRVB1 BP_B5  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b6  HI_B6  LO_B6  SEL2 DRV2 DRVB2 BP_B6  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b7  HI_B7  LO_B7  SEL3 DRV3 DRVB3 BP_B7  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b8  HI_B8  LO_B8  SEL0 DRV0 DRVB0 BP_B8  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b9  HI_B9  LO_B9  SEL1 DRV1 DRVB1 BP_B9  VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b10 HI_B10 LO_B10 SEL2 DRV2 DRVB2 BP_B10 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b11 HI_B11 LO_B11 SEL3 DRV3 DRVB3 BP_B11 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b12 HI_B12 LO_B12 SEL0 DRV0 DRVB0 BP_B12 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b13 HI_B13 LO_B13 SEL1 DRV1 DRVB1 BP_B13 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b14 HI_B14 LO_B14 SEL2 DRV2 DRVB2 BP_B14 VREFP VREFM VREFN VDD VSS samos_dac_unit
xunit_b15 HI_B15 LO_B15 SEL3 DRV3 DRVB3 BP_B15 VREFP VREFM VREFN VDD VSS samos_dac_unit

* unit capacitors, 9.6 um square for 0.1 % matching; top plates on SUM
xcu_a0  SUM BP_A0  cap_cmim w=9.6u l=9.6u
xcu_a1  SUM BP_A1  cap_cmim w=9.6u l=9.6u
xcu_a2  SUM BP_A2  cap_cmim w=9.6u l=9.6u
xcu_a3  SUM BP_A3  cap_cmim w=9.6u l=9.6u
xcu_a4  SUM BP_A4  cap_cmim w=9.6u l=9.6u
xcu_a5  SUM BP_A5  cap_cmim w=9.6u l=9.6u
xcu_a6  SUM BP_A6  cap_cmim w=9.6u l=9.6u
xcu_a7  SUM BP_A7  cap_cmim w=9.6u l=9.6u
xcu_a8  SUM BP_A8  cap_cmim w=9.6u l=9.6u
xcu_a9  SUM BP_A9  cap_cmim w=9.6u l=9.6u
xcu_a10 SUM BP_A10 cap_cmim w=9.6u l=9.6u
xcu_a11 SUM BP_A11 cap_cmim w=9.6u l=9.6u
xcu_a12 SUM BP_A12 cap_cmim w=9.6u l=9.6u
xcu_a13 SUM BP_A13 cap_cmim w=9.6u l=9.6u
xcu_a14 SUM BP_A14 cap_cmim w=9.6u l=9.6u
xcu_a15 SUM BP_A15 cap_cmim w=9.6u l=9.6u
xcu_b0  SUM BP_B0  cap_cmim w=9.6u l=9.6u
xcu_b1  SUM BP_B1  cap_cmim w=9.6u l=9.6u
xcu_b2  SUM BP_B2  cap_cmim w=9.6u l=9.6u
xcu_b3  SUM BP_B3  cap_cmim w=9.6u l=9.6u
xcu_b4  SUM BP_B4  cap_cmim w=9.6u l=9.6u
xcu_b5  SUM BP_B5  cap_cmim w=9.6u l=9.6u
xcu_b6  SUM BP_B6  cap_cmim w=9.6u l=9.6u
xcu_b7  SUM BP_B7  cap_cmim w=9.6u l=9.6u
xcu_b8  SUM BP_B8  cap_cmim w=9.6u l=9.6u
xcu_b9  SUM BP_B9  cap_cmim w=9.6u l=9.6u
xcu_b10 SUM BP_B10 cap_cmim w=9.6u l=9.6u
xcu_b11 SUM BP_B11 cap_cmim w=9.6u l=9.6u
xcu_b12 SUM BP_B12 cap_cmim w=9.6u l=9.6u
xcu_b13 SUM BP_B13 cap_cmim w=9.6u l=9.6u
xcu_b14 SUM BP_B14 cap_cmim w=9.6u l=9.6u
xcu_b15 SUM BP_B15 cap_cmim w=9.6u l=9.6u

* feedback capacitor CF of 16 units, so that one unit moves HELD by 1 LSB
xcf0  SUM HELD cap_cmim w=9.6u l=9.6u
xcf1  SUM HELD cap_cmim w=9.6u l=9.6u
xcf2  SUM HELD cap_cmim w=9.6u l=9.6u
xcf3  SUM HELD cap_cmim w=9.6u l=9.6u
xcf4  SUM HELD cap_cmim w=9.6u l=9.6u
xcf5  SUM HELD cap_cmim w=9.6u l=9.6u
xcf6  SUM HELD cap_cmim w=9.6u l=9.6u
xcf7  SUM HELD cap_cmim w=9.6u l=9.6u
xcf8  SUM HELD cap_cmim w=9.6u l=9.6u
xcf9  SUM HELD cap_cmim w=9.6u l=9.6u
xcf10 SUM HELD cap_cmim w=9.6u l=9.6u
xcf11 SUM HELD cap_cmim w=9.6u l=9.6u
xcf12 SUM HELD cap_cmim w=9.6u l=9.6u
xcf13 SUM HELD cap_cmim w=9.6u l=9.6u
xcf14 SUM HELD cap_cmim w=9.6u l=9.6u
xcf15 SUM HELD cap_cmim w=9.6u l=9.6u

.ends samos_dac
