* ------------------------------------------------------------------------------
* samos_charge_amp.spice  two-stage Miller charge amplifier
* ------------------------------------------------------------------------------

.subckt samos_charge_amp VDD VSS IBIAS VCM SUM HELD

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* IBIAS termination and PMOS mirrors
XMB0  IBIAS  IBIAS  VDD    VDD    sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 10 uA at 0.5 uA/sq, so the tail keeps 100 mV over VDSAT at slow_cold
XMB1  VBN1   IBIAS  VDD    VDD    sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 5 uA into the sink diode
XMB2  VBN2   IBIAS  VDD    VDD    sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 uA into the output-sink diode
XMB3  GCP    IBIAS  VDD    VDD    sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 uA booster load
XMB4  GCN    IBIAS  VDD    VDD    sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 uA booster load

* NMOS diodes
XMN1  VBN1   VBN1   VSS    VSS    sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1/10 of a folding sink
XMN2  VBN2   VBN2   VSS    VSS    sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1/45 of XM7

* PMOS cascode gate, one cascode VSG under VDD - I*R, so XMT1 and XMT2 get 0.15 V
XMPS  VBP    VBN2   VSS    VSS    sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of XMN2, 2 uA
XMPB  VBP    VBP    CASP   VDD    sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ density of XMT3 and XMT4
XRPB  VDD    CASP   VSS    rppd w=0.5u l=144u $ 75 kOhm, 0.15 V at 2 uA

* ------------------------------------------------------------------------------
* Folded-cascode first stage
* ------------------------------------------------------------------------------

XM5   TAIL   IBIAS  VDD    VDD    sg13_lv_pmos w=160u l=1u ng=80 as=31p ad=30.4p ps=195u pd=190.4u $ 80 uA, eight times XMB0

* Input pair, bulks on the common source
XM1   FOLDP  VCM    TAIL   TAIL   sg13_lv_pmos w=256u l=1u ng=128 as=49.24p ad=48.64p ps=309.2u pd=304.6u $ weak inversion for 0.85 mS at 40 uA, 256 um2 against flicker
XM2   FOLDN  SUM    TAIL   TAIL   sg13_lv_pmos w=256u l=1u ng=128 as=49.24p ad=48.64p ps=309.2u pd=304.6u $ matches XM1

* Folding sinks
XM3   FOLDP  VBN1   VSS    VSS    sg13_lv_nmos w=40u l=4u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ 50 uA in strong inversion for low gm, 160 um2 against flicker
XM4   FOLDN  VBN1   VSS    VSS    sg13_lv_nmos w=40u l=4u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ matches XM3

* Gain-boosted NMOS cascodes. The booster VGS sets the folding nodes near 0.3 V,
* which must stay above the sink VDSAT at fast_hot_lowv and leave the cascodes
* room under OUT1 at slow_cold.
XMC1  OUT1   GCP    FOLDP  VSS    sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 10 uA, L = 1 um for output resistance
XMC2  MIR    GCN    FOLDN  VSS    sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ matches XMC1
XMA1  GCP    FOLDP  VSS    VSS    sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA at 1 uA/sq, its VGS tracks the sink VDSAT
XMA2  GCN    FOLDN  VSS    VSS    sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMA1

* Low-voltage cascode PMOS mirror, held near weak inversion so that two devices
* fit under the VSG of XM6
XMT1  TOPN   MIR    VDD    VDD    sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ 10 uA at 0.12 uA/sq, short for a high mirror pole
XMT3  MIR    VBP    TOPN   VDD    sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ matches XMT1
XMT2  TOPP   MIR    VDD    VDD    sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ matches XMT1
XMT4  OUT1   VBP    TOPP   VDD    sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ matches XMT1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XM6   HELD   OUT1   VDD    VDD    sg13_lv_pmos w=120u l=0.5u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u $ 100 uA near weak inversion, 1.6 mS for the zero-phase output pole
XM7   HELD   VBN2   VSS    VSS    sg13_lv_nmos w=180u l=1u ng=90 as=34.8p ad=34.2p ps=218.8u pd=214.2u $ 100 uA in weak inversion for the least VDSAT at HELD = 0.18 V

* Miller compensation with nulling resistor
XCC   OUT1   CCM    cap_cmim w=58u l=58u $ 5 pF, the least that keeps 55 deg in the zero phase at fast_hot_lowv
XRZ   HELD   CCM    VSS    rppd w=2u l=12u $ 1.6 kOhm, left-half-plane zero near the zero-phase output pole

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  OUT1   VSS    cparasitic c=20f
XCW2  FOLDP  VSS    cparasitic c=10f
XCW3  FOLDN  VSS    cparasitic c=10f
XCW4  TAIL   VSS    cparasitic c=10f

.ends samos_charge_amp
