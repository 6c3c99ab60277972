* ------------------------------------------------------------------------------
* samos_filter.spice  MFB low-pass filter with class-AB op-amp
* ------------------------------------------------------------------------------

.subckt samos_filter_amp VDD VSS IBIAS VCM INN OUT

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMBIAS      IBIAS    IBIAS    VDD     VDD   sg13_lv_pmos w=16u l=1u ng=4
+ as=3.4p ad=3.4p ps=21.7u pd=21.7u  ; 10 uA diode, 4 um fingers set the mirror unit
XMTAIL      TAIL     IBIAS    VDD     VDD   sg13_lv_pmos w=48u l=1u ng=12
+ as=8.84p ad=8.84p ps=56.42u pd=56.42u  ; 30 uA tail, 3x the diode

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Each side of the pair is six parallel sixths and each mirror device two
* stacked halves, which keeps every instance within 10 um per finger and
* 10 um of length. The pair's flicker falls with its area, 9216 um2 a side.
* The mirror is long and narrow (W/L 6.4), so its gm and its share of the
* noise stay well under the pair's. The VCM sixths take their gates from
* VCMF, behind XRVCM and XCVCM (below). Keep the INN and VCM sixths
* alternating in this list. With the two sides grouped, the slow_cold
* operating point of the stab and headroom benches failed to converge (source
* stepping gave NaN).
XMINN1      MIRROR   INN      TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; weak inversion for gm, 1536 um2 against flicker
XMINP1      FIRST    VCMF     TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; matches XMINN1
XMINN2      MIRROR   INN      TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; same as XMINN1
XMINP2      FIRST    VCMF     TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; matches XMINN2
XMINN3      MIRROR   INN      TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; same as XMINN1
XMINP3      FIRST    VCMF     TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; matches XMINN3
XMINN4      MIRROR   INN      TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; same as XMINN1
XMINP4      FIRST    VCMF     TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; matches XMINN4
XMINN5      MIRROR   INN      TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; same as XMINN1
XMINP5      FIRST    VCMF     TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; matches XMINN5
XMINN6      MIRROR   INN      TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; same as XMINN1
XMINP6      FIRST    VCMF     TAIL    TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; matches XMINN6
XMMIRROR1   MIRROR   MIRROR   STACKA  VSS   sg13_lv_nmos w=128u l=10u ng=16
+ as=23.12p ad=23.12p ps=141.78u pd=141.78u  ; upper half of a 20 um long diode, W/L 6.4
XMMIRROR2   STACKA   MIRROR   VSS     VSS   sg13_lv_nmos w=128u l=10u ng=16
+ as=23.12p ad=23.12p ps=141.78u pd=141.78u  ; lower half
XMLOAD1     FIRST    MIRROR   STACKB  VSS   sg13_lv_nmos w=128u l=10u ng=16
+ as=23.12p ad=23.12p ps=141.78u pd=141.78u  ; matches XMMIRROR1
XMLOAD2     STACKB   MIRROR   VSS     VSS   sg13_lv_nmos w=128u l=10u ng=16
+ as=23.12p ad=23.12p ps=141.78u pd=141.78u  ; matches XMMIRROR2

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* PULLUP sits a fixed step above FIRST down to DC, so both output devices push
* and pull at every frequency. The step is the replica's VDD - VSG - VGS,
* carried through XRBATTERY (equal to XRREP) by a copy of the replica current,
* so the quiescent currents track the replica over supply and corner. XMINJM
* puts the same current into the mirror's diode side to keep the first stage
* balanced. XRDIVIDE ties PULLUP to its quiescent level at REPP, so PULLUP
* follows 70 % of FIRST, near the 80 % that the coupling capacitors give above
* about 100 kHz, and the two transconductances sum to a nearly flat figure
* over the swing.
* At rest the pull-up carries 127 uA at typ and 89 uA at slow_cold.
XMPULLUP    OUT      PULLUP   VDD     VDD   sg13_lv_pmos w=192u l=1u ng=48
+ as=33.32p ad=33.32p ps=212.66u pd=212.66u  ; 48 fingers of the replica XMREPP
XMPULLDOWN  OUT      FIRST    VSS     VSS   sg13_lv_nmos w=20u l=1u ng=4
+ as=4.25p ad=4.25p ps=26.7u pd=26.7u  ; 33 times the replica XMREPN, near weak inversion
XCCOUPLE1   FIRST    PULLUP   cap_cmim w=56u l=56u  ; with XCCOUPLE2 9.4 pF, couples about 80 % of FIRST
XCCOUPLE2   FIRST    PULLUP   cap_cmim w=56u l=56u  ; second half of the coupling cap
XRBATTERY   PULLUP   FIRST    VSS   rppd w=0.5u l=300u b=0  ; 156 kOhm, same as XRREP
XRDIVIDE    PULLUP   REPP     VSS   rppd w=0.5u l=700u b=0  ; 364 kOhm, PULLUP follows 70 % of FIRST

* replica of the quiescent point, 2.3 uA at typ
XMREPP      REPP     REPP     VDD     VDD   sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one finger of XMPULLUP
XRREP       REPP     REPN     VSS   rppd w=0.5u l=300u b=0  ; carries VDD - VSG - VGS
XMREPN      REPN     REPN     VSS     VSS   sg13_lv_nmos w=0.6u l=1u ng=1
+ as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; 1/33 of XMPULLDOWN

* Current injectors. Source resistors dropping about 75 mV at typ keep their
* flicker out of FIRST, and the replica current reaches their gates through
* XMCOPY.
XMCOPY      INJG     REPN     VSS     VSS   sg13_lv_nmos w=0.6u l=1u ng=1
+ as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; copy of XMREPN
XRINJG      VDD      INJGS    VSS   rppd w=0.5u l=60u b=0  ; 31 kOhm
XMINJG      INJG     INJG     INJGS   VDD   sg13_lv_pmos w=8u l=4u ng=2
+ as=2.04p ad=2.04p ps=13.02u pd=13.02u  ; diode of the injectors, long against flicker
XRINJP      VDD      INJPS    VSS   rppd w=0.5u l=60u b=0  ; matches XRINJG
XMINJP      PULLUP   INJG     INJPS   VDD   sg13_lv_pmos w=8u l=4u ng=2
+ as=2.04p ad=2.04p ps=13.02u pd=13.02u  ; matches XMINJG
XRINJM      VDD      INJMS    VSS   rppd w=0.5u l=60u b=0  ; matches XRINJG
XMINJM      MIRROR   INJG     INJMS   VDD   sg13_lv_pmos w=8u l=4u ng=2
+ as=2.04p ad=2.04p ps=13.02u pd=13.02u  ; matches XMINJG

* Reference input. INN carries the 2 MHz ripple at the mV level, the common
* source TAIL follows half of it, and the VCM sixths' gate capacitance to TAIL
* (tens of pF) would put that displacement current into the shared VCM pin,
* where the charge amplifier's reference moves with it. XCVCM takes it locally
* and XRVCM keeps it off the pin above about 160 kHz. The gates draw no DC
* current, so XRVCM adds no offset. Its thermal noise reaches OUT with the
* non-inverting gain of 3 to 4 over the band, the largest of the op-amp's terms.
XRVCM       VCM      VCMF     VSS   rppd w=0.5u l=19u b=0  ; 9.8 kOhm, 6.0 uV at OUT at typ, 7.7 uV at slow_hot
XCVCM01     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM, 14 units of 7.15 pF (100 pF), 1 us with XRVCM
XCVCM02     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM03     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM04     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM05     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM06     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM07     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM08     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM09     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM10     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM11     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM12     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM13     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit
XCVCM14     VCMF     VSS      cap_cmim w=69u l=69u  ; XCVCM unit

* Miller compensation
XRZERO      FIRST    ZERO     VSS   rppd w=1u l=16u b=0  ; about 4.2 kOhm, a left-half-plane zero near crossover
XCMILLER    ZERO     OUT      cap_cmim w=66u l=66u  ; 6.5 pF Miller cap, crossover 1.7 to 2.5 MHz

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XWFIRST     FIRST    VSS      cparasitic c=30f   ; first-stage output
XWPULLUP    PULLUP   VSS      cparasitic c=50f   ; coupling-cap bottom plates
XWINJG      INJG     VSS      cparasitic c=10f   ; to the three injectors
XWREP       REPN     VSS      cparasitic c=5f    ; short local net
XWTAIL      TAIL     VSS      cparasitic c=1.5p  ; n-well of the input pair
.ends samos_filter_amp

.subckt samos_filter_network HELD INN OUT VSS
* ------------------------------------------------------------------------------
* Filter network
* ------------------------------------------------------------------------------
* Every filter resistor is built from one 6 kOhm rsil unit so that R2/R1 = 2
* tracks. R1 = 12 kOhm loads HELD with about 21 uA at typ and 31 uA at
* fast_cold. R3 is two units in parallel, because its thermal noise reaches
* OUT with a gain of 3 and was the largest resistor term. XRREST pulls a fixed
* current out of INN, which sets OUT at rest 0.115 V above VCM. The rest sits
* above the middle of the swing because the pull-down has the smaller margin
* at the low extreme, where the 2 MHz ripple adds to the signal.
XR1A        HELD     TAP1     VSS   rsil w=1u l=873u b=0  ; R1, first of two units
XR1B        TAP1     MIDDLE   VSS   rsil w=1u l=873u b=0  ; R1, second unit
XR2A        MIDDLE   TAP2A    VSS   rsil w=1u l=873u b=0  ; R2, unit 1 of 4
XR2B        TAP2A    TAP2B    VSS   rsil w=1u l=873u b=0  ; R2, unit 2 of 4
XR2C        TAP2B    TAP2C    VSS   rsil w=1u l=873u b=0  ; R2, unit 3 of 4
XR2D        TAP2C    OUT      VSS   rsil w=1u l=873u b=0  ; R2, unit 4 of 4
XR3A        MIDDLE   INN      VSS   rsil w=1u l=873u b=0  ; R3, first of two parallel units
XR3B        MIDDLE   INN      VSS   rsil w=1u l=873u b=0  ; R3, second parallel unit
XRREST      INN      VSS      VSS   rsil w=0.5u l=9710u b=0  ; 131 kOhm, OUT rests 0.115 V above VCM with R2 + 3 R3 = 33 kOhm

* C1, 52 units of 7.15 pF (372 pF)
XC1_01     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_02     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_03     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_04     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_05     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_06     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_07     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_08     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_09     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_10     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_11     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_12     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_13     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_14     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_15     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_16     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_17     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_18     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_19     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_20     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_21     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_22     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_23     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_24     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_25     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_26     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_27     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_28     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_29     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_30     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_31     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_32     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_33     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_34     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_35     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_36     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_37     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_38     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_39     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_40     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_41     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_42     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_43     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_44     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_45     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_46     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_47     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_48     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_49     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_50     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_51     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit
XC1_52     MIDDLE   VSS      cap_cmim w=69u l=69u  ; C1 unit, under the 8 pF PCell limit

* C2, 7 units of 7.15 pF (50 pF), bottom plates on OUT
XC2_01     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz
XC2_02     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz
XC2_03     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz
XC2_04     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz
XC2_05     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz
XC2_06     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz
XC2_07     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 52/7 gives Q = 0.70 at 136 kHz

* CN, 8 units of 7.15 pF (57 pF) from INN to VSS. CN takes the input-pair gates out of
* the loop-gain picture near crossover and lowers the high-frequency feedback
* factor. It carries no signal, since INN is a virtual ground.
XCN_01     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_02     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_03     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_04     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_05     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_06     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_07     INN      VSS      cap_cmim w=69u l=69u  ; CN unit
XCN_08     INN      VSS      cap_cmim w=69u l=69u  ; CN unit

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XWINN       INN      VSS      cparasitic c=50f   ; input gate and C2 top-plate wiring
XWMIDDLE    MIDDLE   VSS      cparasitic c=100f  ; C1 top-plate wiring
XWOUT       OUT      VSS      cparasitic c=200f  ; C2 bottom plates and output wiring
.ends samos_filter_network

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* The op-amp and its network are separate subcircuits so that a stability
* bench can break the loop at the op-amp output.
.subckt samos_filter VDD VSS IBIAS VCM HELD OUT
xamp     VDD VSS IBIAS VCM INN OUT samos_filter_amp
xnetwork HELD INN OUT VSS samos_filter_network
.ends samos_filter
