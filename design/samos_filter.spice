* ------------------------------------------------------------------------------
* samos_filter.spice  MFB low-pass filter with class-AB op-amp
* ------------------------------------------------------------------------------

.subckt samos_filter_amp VDD VSS IBIAS VCM INN OUT

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMBIAS      IBIAS    IBIAS    VDD   VDD   sg13_lv_pmos w=16u l=1u ng=4
+ as=3.4p ad=3.4p ps=21.7u pd=21.7u  ; 10 uA diode, 4 um fingers set the mirror unit
XMTAIL      TAIL     IBIAS    VDD   VDD   sg13_lv_pmos w=48u l=1u ng=12
+ as=8.84p ad=8.84p ps=56.42u pd=56.42u  ; 30 uA tail, 3x the diode

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Each side of the pair is two parallel halves and each mirror device two
* stacked halves, which keeps every instance within 10 um per finger and
* 10 um of length.
XMINN1      MIRROR   INN      TAIL   TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; half of the INN side, weak inversion for gm
XMINN2      MIRROR   INN      TAIL   TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; second half, 3072 um2 per side for flicker
XMINP1      FIRST    VCM      TAIL   TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; half of the VCM side, matches XMINN1
XMINP2      FIRST    VCM      TAIL   TAIL  sg13_lv_pmos w=512u l=3u ng=64
+ as=88.4p ad=88.4p ps=542.1u pd=542.1u  ; second half
XMMIRROR1   MIRROR   MIRROR   STACKA VSS   sg13_lv_nmos w=384u l=10u ng=48
+ as=66.64p ad=66.64p ps=408.66u pd=408.66u  ; upper half of a 20 um long diode, for flicker
XMMIRROR2   STACKA   MIRROR   VSS    VSS   sg13_lv_nmos w=384u l=10u ng=48
+ as=66.64p ad=66.64p ps=408.66u pd=408.66u  ; lower half, wide so VDSAT stays under FIRST
XMLOAD1     FIRST    MIRROR   STACKB VSS   sg13_lv_nmos w=384u l=10u ng=48
+ as=66.64p ad=66.64p ps=408.66u pd=408.66u  ; matches XMMIRROR1
XMLOAD2     STACKB   MIRROR   VSS    VSS   sg13_lv_nmos w=384u l=10u ng=48
+ as=66.64p ad=66.64p ps=408.66u pd=408.66u  ; matches XMMIRROR2

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The pull-up gate is AC-coupled to FIRST and DC-biased from IBIAS through
* 32 MOhm, so the pull-up works push-pull above about 1 Hz and cancels most of
* the second harmonic. Its quiescent 120 uA still sources the static peak
* (0.8 V into the load and the feedback network) without the coupling. The
* gate settles with a time constant near 0.35 ms after power-up.
XMPULLUP    OUT      PULLUP   VDD   VDD   sg13_lv_pmos w=192u l=1u ng=48
+ as=33.32p ad=33.32p ps=212.66u pd=212.66u  ; 12x the diode, 120 uA covers the load at 0.8 V
XMPULLDOWN  OUT      FIRST    VSS   VSS   sg13_lv_nmos w=20u l=1u ng=4
+ as=4.25p ad=4.25p ps=26.7u pd=26.7u  ; near weak inversion, VGS high enough to keep XMLOAD1 saturated
XRGATE      IBIAS    PULLUP   VSS   rhigh w=0.5u l=10000u b=0  ; 32 MOhm, corner near 0.5 Hz with the coupling caps
XCCOUPLE1   FIRST    PULLUP   cap_cmim w=56u l=56u  ; with XCCOUPLE2 9.4 pF, couples about 80 % of FIRST
XCCOUPLE2   FIRST    PULLUP   cap_cmim w=56u l=56u  ; second half of the coupling cap
XRZERO      FIRST    ZERO     VSS   rppd w=1u l=16u b=0  ; about 4.2 kOhm, a left-half-plane zero near crossover
XCMILLER    ZERO     OUT      cap_cmim w=66u l=66u  ; 6.5 pF Miller cap, crossover 1.0 to 1.7 MHz

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XWFIRST     FIRST    VSS      cparasitic c=30f   ; first-stage output
XWPULLUP    PULLUP   VSS      cparasitic c=50f   ; coupling-cap bottom plates
XWTAIL      TAIL     VSS      cparasitic c=1.5p  ; n-well of the input pair
.ends samos_filter_amp

.subckt samos_filter_network HELD INN OUT VSS
* ------------------------------------------------------------------------------
* Filter network
* ------------------------------------------------------------------------------
* Every filter resistor is built from one 6 kOhm rsil unit so that R2/R1 = 2
* tracks. R1 = 12 kOhm loads HELD with about 21 uA at typ and 31 uA at
* fast_cold. XRREST pulls a fixed current out of INN, which sets OUT at rest
* 0.10 V above VCM.
XR1A        HELD     TAP1     VSS   rsil w=1u l=873u b=0  ; R1, first of two units
XR1B        TAP1     MIDDLE   VSS   rsil w=1u l=873u b=0  ; R1, second unit
XR2A        MIDDLE   TAP2A    VSS   rsil w=1u l=873u b=0  ; R2, unit 1 of 4
XR2B        TAP2A    TAP2B    VSS   rsil w=1u l=873u b=0  ; R2, unit 2 of 4
XR2C        TAP2B    TAP2C    VSS   rsil w=1u l=873u b=0  ; R2, unit 3 of 4
XR2D        TAP2C    OUT      VSS   rsil w=1u l=873u b=0  ; R2, unit 4 of 4
XR3         MIDDLE   INN      VSS   rsil w=1u l=873u b=0  ; R3, one unit
XRREST      INN      VSS      VSS   rsil w=0.5u l=14190u b=0  ; 191 kOhm for a 0.55 V rest at VCM = 0.45 V

* C1, 36 units of 7.15 pF (257 pF)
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

* C2, 6 units of 7.15 pF (43 pF), bottom plates on OUT
XC2_01     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 6 gives Q = 0.70
XC2_02     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 6 gives Q = 0.70
XC2_03     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 6 gives Q = 0.70
XC2_04     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 6 gives Q = 0.70
XC2_05     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 6 gives Q = 0.70
XC2_06     INN      OUT      cap_cmim w=69u l=69u  ; C2 unit, C1/C2 = 6 gives Q = 0.70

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
