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

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
.subckt samos_phase VDD VSS CLK SEL SELB DRV DRVB PH_ZERO PH_ZERO_B LOGIC_CLK

* clock input
xckin  CLK ckb  VDD VSS samos_phase_inv
xckbuf ckb ck   VDD VSS samos_phase_inv wn=1u wp=2u

* zero-phase delay
* X is pulled up as CLK rises and falls through the resistor after CLK falls,
* so the reset closes about 120 ns after the falling edge and opens at once
* after the rising edge.
xzp    zx  ckb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ charges 1.35 pF in about 3 ns
xzn    zr  ckb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ far below the resistor
xzr    zx  zr  VSS rppd w=0.5u l=220u              $ 112 kOhm, about 122 ns to the inverter threshold at typ
xzc    zx  VSS cap_cmim w=30u l=30u                $ 1.35 pF
xzs1   zx  zxb VDD VSS samos_phase_inv wn=0.3u wp=1.2u l=1u      $ long L limits crowbar on the slow ramp, wide P centres the threshold
xzs2   zxb zd  VDD VSS samos_phase_inv
xzs3   zd  zdb VDD VSS samos_phase_inv
xzs4   zd  PH_ZERO   VDD VSS samos_phase_inv wn=2u wp=4u          $ drives the reset NMOS
xzs5   zdb PH_ZERO_B VDD VSS samos_phase_inv wn=2u wp=4u          $ drives the reset PMOS

* drive and select with 3 ns between edges
xdz    zd     zopen  VDD VSS samos_phase_delay
xdsel  selr   seld   VDD VSS samos_phase_delay
xddrv  drvr   drvd   VDD VSS samos_phase_delay
xsa    ck     zopen  sela   VDD VSS samos_phase_nand2
xsb    drvd   holdb  VDD VSS samos_phase_inv
xsc    sela   holdb  selr   VDD VSS samos_phase_nand2
xda    ck     seld   drvn   VDD VSS samos_phase_nand2
xdr    drvn   drvr   VDD VSS samos_phase_inv

* global drive lines; DRVB trails DRV, and SEL trails SELB so that the mid PMOS
* and the dummy switch after the mid NMOS has let go of a floating plate
xs1    selr   s1     VDD VSS samos_phase_inv wn=1u wp=2u
xs2    s1     s2     VDD VSS samos_phase_inv wn=2u wp=4u
xs3    s2     s3     VDD VSS samos_phase_inv wn=1u wp=2u
xselb  s2     SELB   VDD VSS samos_phase_inv wn=8u wp=16u         $ 32 mid NMOS gates, about 1.9 pF
xsel   s3     SEL    VDD VSS samos_phase_inv wn=8u wp=16u         $ 32 mid PMOS and dummy gates, about 1.5 pF
xd1    drvr   d1     VDD VSS samos_phase_inv wn=1u wp=2u
xd2    d1     d2     VDD VSS samos_phase_inv wn=1u wp=2u
xdrvb  d2     DRVB   VDD VSS samos_phase_inv wn=4u wp=8u          $ 32 up PMOS gates, about 0.5 pF
xdrv   d1     DRV    VDD VSS samos_phase_inv wn=2u wp=4u          $ 32 down NMOS gates, about 0.2 pF

* rotator clock, 3 ns after the mid gates close
xla    selr   ck     lclkb  VDD VSS samos_phase_nor2
xld    lclkb  lclkd  VDD VSS samos_phase_delay
xlbuf1 lclkd  lclkdb VDD VSS samos_phase_inv
xlbuf2 lclkdb LOGIC_CLK VDD VSS samos_phase_inv wn=1u wp=2u

* wiring
xw_sel    SEL       VSS cparasitic c=80f
xw_selb   SELB      VSS cparasitic c=80f
xw_drv    DRV       VSS cparasitic c=80f
xw_drvb   DRVB      VSS cparasitic c=80f
xw_zero   PH_ZERO   VSS cparasitic c=30f
xw_zerob  PH_ZERO_B VSS cparasitic c=30f
xw_logic  LOGIC_CLK VSS cparasitic c=40f   $ route to the encoder

* supply decoupling for the global line drivers
xdecap0 VDD VSS cap_cmim w=58u l=58u                $ 5 pF, holds VDD through the global line edges
xdecap1 VDD VSS cap_cmim w=58u l=58u                $ 5 pF
.ends samos_phase

