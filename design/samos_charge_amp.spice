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
XMB3  GCP    IBIAS  VDD    VDD    sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 10 uA booster load; at 5 uA the booster loop put a resonance near 50 MHz and left 34 deg at ff, 125 C, 1.08 V
XMB4  GCN    IBIAS  VDD    VDD    sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ matches XMB3

* Sink diode, one unit of the folding sinks with fourteen times their resistor
XMN1  VBN1   VBN1   SN1    VSS    sg13_lv_nmos w=20u l=4u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u $ one fourteenth of XM3
XRN1  SN1    VSS    VSS    rppd w=2u l=123.2u $ fourteen times XRS3
XMN2  VBN2   VBN2   VSS    VSS    sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1/45 of XM7

* PMOS cascode gate. XMPB has the density of XMT3 and XMT4, so TOPN and TOPP
* sit at CASP, one resistor drop under VDD. The drop and the mirror's VDSAT both
* follow the bias current, which keeps XMT1 and XMT2 saturated at every corner.
XMPS  VBP    VBN2   VSS    VSS    sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of XMN2, 2 uA
XMPB  VBP    VBP    CASP   VDD    sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ density of XMT3 and XMT4
XRPB  VDD    CASP   VSS    rppd w=0.5u l=225u $ 117 kOhm, 0.23 V at 2 uA

* ------------------------------------------------------------------------------
* Folded-cascode first stage
* ------------------------------------------------------------------------------

XM5   TAIL   IBIAS  VDD    VDD    sg13_lv_pmos w=160u l=1u ng=80 as=31p ad=30.4p ps=195u pd=190.4u $ 80 uA, eight times XMB0

* Input pair with its n-well on VDD. On the common source, the well and the
* gate-bulk capacitance charged whenever SUM stepped below VCM, once per
* conversion for either sign, which gave the pulse area an even-order error.
XM1   FOLDP  VCM    TAIL   VDD    sg13_lv_pmos w=2048u l=0.5u ng=256 as=299.3p ad=297p ps=2139u pd=2122u $ 1024 um2 for 2.4 uV of flicker at slow_hot, short for a low gate capacitance
XM2   FOLDN  SUM    TAIL   VDD    sg13_lv_pmos w=2048u l=0.5u ng=256 as=299.3p ad=297p ps=2139u pd=2122u $ matches XM1

* Folding sinks, degenerated against flicker
XM3   FOLDP  VBN1   SP3    VSS    sg13_lv_nmos w=280u l=4u ng=28 as=43.5p ad=40.6p ps=308.7u pd=288.1u $ 70 uA, 40 uA of the pair and 30 uA of the branch
XRS3  SP3    VSS    VSS    rppd w=2u l=8.8u $ 1.3 kOhm, 0.09 V
XM4   FOLDN  VBN1   SP4    VSS    sg13_lv_nmos w=280u l=4u ng=28 as=43.5p ad=40.6p ps=308.7u pd=288.1u $ matches XM3
XRS4  SP4    VSS    VSS    rppd w=2u l=8.8u $ matches XRS3

* Gain-boosted NMOS cascodes. The booster VGS sets the folding nodes at 0.29
* to 0.35 V, above the sinks' VDSAT and resistor drop at slow_hot and under the
* mirror input at slow_cold.
XMC1  OUT1   GCP    FOLDP  VSS    sg13_lv_nmos w=80u l=0.5u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u $ 30 uA near weak inversion, so the folding-node pole stays above 80 MHz
XMC2  MIR    GCN    FOLDN  VSS    sg13_lv_nmos w=80u l=0.5u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u $ matches XMC1
XMA1  GCP    FOLDP  VSS    VSS    sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ 10 uA at 4 uA/sq; a wider booster loads the folding node and lost margin
XMA2  GCN    FOLDN  VSS    VSS    sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ matches XMA1

* Low-voltage cascode PMOS mirror. The source resistors cut its flicker in
* band, and their bypass capacitors keep the mirror pole high.
XRT1  VDD    ST1    VDD    rppd w=1u l=10.5u $ 3 kOhm, 0.09 V
XCT1  ST1    VDD    cap_cmim w=82u l=82u $ 10 pF, bypasses XRT1 above 5 MHz
XMT1  TOPN   MIR    ST1    VDD    sg13_lv_pmos w=80u l=0.5u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u $ 30 uA, short so that the mirror pole stays near 50 MHz
XMT3  MIR    VBP    TOPN   VDD    sg13_lv_pmos w=60u l=0.5u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u $ 0.5 uA/um for a low VDSAT
XRT2  VDD    ST2    VDD    rppd w=1u l=10.5u $ matches XRT1
XCT2  ST2    VDD    cap_cmim w=82u l=82u $ matches XCT1
XMT2  TOPP   MIR    ST2    VDD    sg13_lv_pmos w=80u l=0.5u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u $ matches XMT1
XMT4  OUT1   VBP    TOPP   VDD    sg13_lv_pmos w=60u l=0.5u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u $ matches XMT3

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XM6   HELD   OUT1   VDD    VDD    sg13_lv_pmos w=56u l=0.5u ng=28 as=8.7p ad=8.12p ps=68.7u pd=64.12u $ 105 uA, VSG of 0.47 to 0.57 V leaves room for the mirror
XM7   HELD   GN7    VSS    VSS    sg13_lv_nmos w=180u l=1u ng=90 as=34.8p ad=34.2p ps=218.8u pd=214.2u $ 105 uA in weak inversion for the least VDSAT at HELD = 0.23 V

* Push-pull sink. The XM7 gate is AC-coupled to OUT1 and biased from VBN2,
* so that HELD falls about as fast as it rises. With only the fixed sink, a
* falling HELD lagged a rising one by about 2 ns, which gave the pulse area an
* error even in the code.
XCAC  OUT1   GN7    cap_cmim w=58u l=58u $ 5 pF, couples about 75 % of OUT1
* 20 MOhm in five segments, corner near 1 kHz. One 6250 um device stopped the
* operating point from converging at slow_cold; a drawn resistor this long is a
* serpentine of segments anyway.
XRAC1 VBN2   RAC1   VSS    rhigh w=0.5u l=1250u b=0 $ 4 MOhm
XRAC2 RAC1   RAC2   VSS    rhigh w=0.5u l=1250u b=0 $ 4 MOhm
XRAC3 RAC2   RAC3   VSS    rhigh w=0.5u l=1250u b=0 $ 4 MOhm
XRAC4 RAC3   RAC4   VSS    rhigh w=0.5u l=1250u b=0 $ 4 MOhm
XRAC5 RAC4   GN7    VSS    rhigh w=0.5u l=1250u b=0 $ 4 MOhm

* Miller compensation with nulling resistor
XCC   OUT1   CCM    cap_cmim w=73u l=73u $ 8 pF, for 57 deg or more in the zero phase at every corner; 12 pF left the code-0 residue at 1.6 mV at slow_cold
XRZ   HELD   CCM    VSS    rppd w=2u l=6u $ 0.85 kOhm, about 1/gm of the push-pull output

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  OUT1   VSS    cparasitic c=20f
XCW2  FOLDP  VSS    cparasitic c=30f
XCW3  FOLDN  VSS    cparasitic c=30f
XCW4  TAIL   VSS    cparasitic c=40f
XCW5  GN7    VSS    cparasitic c=10f
XCW6  MIR    VSS    cparasitic c=10f
XCW7  TOPN   VSS    cparasitic c=10f
XCW8  TOPP   VSS    cparasitic c=10f
XCW9  GCP    VSS    cparasitic c=10f
XCW10 GCN    VSS    cparasitic c=10f
XCW11 CCM    VSS    cparasitic c=10f

.ends samos_charge_amp
