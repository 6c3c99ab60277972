* ------------------------------------------------------------------------------
* samos_phase.spice  phase generator for the array, reset and encoder
* ------------------------------------------------------------------------------
* ------------------------------------------------------------------------------
* Logic cells
* ------------------------------------------------------------------------------
.subckt samos_phase_inv A Y VDD VSS wn=0.5u wp=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends samos_phase_inv

.subckt samos_phase_nand2 A B Y VDD VSS wn=1u wp=1u
xna Y   A mid VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends samos_phase_nand2

.subckt samos_phase_nor2 A B Y VDD VSS wn=0.5u wp=2u
xna Y   A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y   B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y   B mid VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends samos_phase_nor2

* Non-inverting delay of at least 3 ns at fast_cold. rppd is used because
* its value moves least over temperature.
.subckt samos_phase_delay A Y VDD VSS
xin  A   ab  VDD VSS samos_phase_inv
xr   ab  rc  VSS rppd w=0.5u l=77u                 $ 40 kOhm with the cap below, tau 6 ns
xc   rc  VSS cap_cmim w=10u l=10u                  $ 150 fF
xout rc  Y   VDD VSS samos_phase_inv wn=0.3u wp=0.6u l=0.5u   $ long L limits crowbar on the slow edge
.ends samos_phase_delay

* Non-inverting group step. Each edge crosses one RC section falling and the
* other rising, so the step is the same on both edges and a group keeps the
* pulse width of group 0 whatever the threshold of the slow inverters.
.subckt samos_phase_step A Y VDD VSS
xin  A   n1  VDD VSS samos_phase_inv
xr1  n1  r1  VSS rppd w=0.5u l=14u                  $ 7 kOhm; with the inverters the step is 2.6 ns at typ
xc1  r1  VSS cap_cmim w=10u l=10u                  $ 150 fF
xth1 r1  n2  VDD VSS samos_phase_inv             $ short L, since long-L stages in series stopped the operating point at slow_cold
xi2  n2  n3  VDD VSS samos_phase_inv
xi3  n3  n4  VDD VSS samos_phase_inv
xr2  n4  r2  VSS rppd w=0.5u l=14u
xc2  r2  VSS cap_cmim w=10u l=10u
xth2 r2  n5  VDD VSS samos_phase_inv
xout n5  Y   VDD VSS samos_phase_inv
.ends samos_phase_step

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
.subckt samos_phase VDD VSS CLK SEL0 SEL1 SEL2 SEL3 DRV0 DRV1 DRV2 DRV3 DRVB0 DRVB1 DRVB2 DRVB3
+ PH_ZERO PH_ZERO_B LOGIC_CLK


* clock input
xckin  CLK ckb  VDD VSS samos_phase_inv
xckbuf ckb ck   VDD VSS samos_phase_inv wn=1u wp=2u

* zero-phase delay
* X is pulled up as CLK rises and falls through the resistor after CLK falls,
* so the reset closes about 127 ns after the falling edge (typ) and opens at once
* after the rising edge.
xzp    zx  ckb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ charges 1.35 pF in about 3 ns
xzn    zr  ckb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ far below the resistor
xzr    zx  zr  VSS rppd w=0.5u l=226u              $ 115 kOhm: 90 ns of return after the last group at fast_cold, 60 ns closed at slow_hot
xzc    zx  VSS cap_cmim w=30u l=30u                $ 1.35 pF
xzs1   zx  zxb VDD VSS samos_phase_inv wn=0.3u wp=1.2u l=1u      $ long L limits crowbar on the slow ramp, wide P centres the threshold
xzs2   zxb zd  VDD VSS samos_phase_inv
xzs3   zd  zdb VDD VSS samos_phase_inv
xzs4   zd  PH_ZERO   VDD VSS samos_phase_inv wn=2u wp=4u          $ drives the reset NMOS
xzs5   zdb PH_ZERO_B VDD VSS samos_phase_inv wn=2u wp=4u          $ drives the reset PMOS

* group 0 select and drive with 3 ns between edges
xdz    zd     zopen  VDD VSS samos_phase_delay
xdsel  sel0r  seld   VDD VSS samos_phase_delay
xddrv  drv0r  drvd   VDD VSS samos_phase_delay
xsa    ck     zopen  sela   VDD VSS samos_phase_nand2
xsb    drvd   holdb  VDD VSS samos_phase_inv
xsc    sela   holdb  sel0r  VDD VSS samos_phase_nand2
xda    ck     seld   drvn   VDD VSS samos_phase_nand2
xdr    drvn   drv0r  VDD VSS samos_phase_inv

* groups 1 to 3, each one step behind the one before on both edges
xss1   sel0r  sel1r  VDD VSS samos_phase_step
xss2   sel1r  sel2r  VDD VSS samos_phase_step
xss3   sel2r  sel3r  VDD VSS samos_phase_step
xds1   drv0r  drv1r  VDD VSS samos_phase_step
xds2   drv1r  drv2r  VDD VSS samos_phase_step
xds3   drv2r  drv3r  VDD VSS samos_phase_step

* group line drivers
xlines0 sel0r drv0r SEL0 DRV0 DRVB0 VDD VSS samos_phase_lines
xlines1 sel1r drv1r SEL1 DRV1 DRVB1 VDD VSS samos_phase_lines
xlines2 sel2r drv2r SEL2 DRV2 DRVB2 VDD VSS samos_phase_lines
xlines3 sel3r drv3r SEL3 DRV3 DRVB3 VDD VSS samos_phase_lines

* rotator clock, 3 ns after the mid gates of group 3 close
xla    sel3r  ck     lclkb  VDD VSS samos_phase_nor2
xld    lclkb  lclkd  VDD VSS samos_phase_delay
xlbuf1 lclkd  lclkdb VDD VSS samos_phase_inv
xlbuf2 lclkdb LOGIC_CLK VDD VSS samos_phase_inv wn=1u wp=2u

* wiring
xw_zero   PH_ZERO   VSS cparasitic c=30f
xw_zerob  PH_ZERO_B VSS cparasitic c=30f
xw_logic  LOGIC_CLK VSS cparasitic c=40f   $ route to the encoder

* supply decoupling for the global line drivers
xdecap0 VDD VSS cap_cmim w=58u l=58u                $ 5 pF, holds VDD through the global line edges
xdecap1 VDD VSS cap_cmim w=58u l=58u                $ 5 pF
.ends samos_phase

* ------------------------------------------------------------------------------
* Line drivers of one group
* ------------------------------------------------------------------------------
* Each group's lines reach the eight units of that group. The wiring named here
* is the route to the array; the drawn group lines inside it are in the
* extracted array.
.subckt samos_phase_lines SELR DRVR SEL DRV DRVB VDD VSS
xs1    SELR   s1     VDD VSS samos_phase_inv wn=1u wp=2u
xsel   s1     SEL    VDD VSS samos_phase_inv wn=2u wp=4u          $ 8 units' mid gate controls, about 0.2 pF, and the drawn line, 0.22 pF
xd1    DRVR   d1     VDD VSS samos_phase_inv wn=1u wp=2u
xdrv   d1     DRV    VDD VSS samos_phase_inv wn=4u wp=8u          $ 8 down NMOS gates, about 0.2 pF, and the drawn line
xdb1   DRVR   db1    VDD VSS samos_phase_inv wn=1u wp=2u
xdb2   db1    db2    VDD VSS samos_phase_inv wn=1u wp=2u
xdrvb  db2    DRVB   VDD VSS samos_phase_inv wn=4u wp=8u          $ 8 up PMOS gates, about 0.15 pF, and the drawn line
xw_sel  SEL   VSS cparasitic c=40f
xw_drv  DRV   VSS cparasitic c=40f
xw_drvb DRVB  VSS cparasitic c=40f
.ends samos_phase_lines
