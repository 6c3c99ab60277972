* stab.sp  loop gain of the charge amplifier and of the filter amplifier
.include $ROOT/design/samos.spice

* ------------------------------------------------------------------------------
* One copy of the chain with one loop opened
* ------------------------------------------------------------------------------
* stab_array is the array, the reset and the bias. The summing node has no DC
* path in the drive phase, so an inductor holds it at DC only, with HELD offset
* to the drive level of the code; at 10 kHz it is 60 GOhm, far above CF.
.subckt stab_array VDD VSS VREFP VREFM VREFN CLK HIA LOB SN HELD IBIAS_CA IBIAS_FILTER
xdac VDD VSS VREFP VREFM VREFN SEL0 SEL1 SEL2 SEL3 DRV0 DRV1 DRV2 DRV3 DRVB0 DRVB1 DRVB2 DRVB3
+ HIA HIA HIA HIA HIA HIA HIA VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ LOB LOB LOB LOB LOB LOB LOB LOB VSS VSS VSS VSS VSS VSS VSS VSS
+ SN HELD samos_dac
xphase  VDD VSS CLK SEL0 SEL1 SEL2 SEL3 DRV0 DRV1 DRV2 DRV3 DRVB0 DRVB1 DRVB2 DRVB3
+ PH_ZERO PH_ZERO_B LOGIC_CLK samos_phase
xreset  VDD VSS SN HELD PH_ZERO PH_ZERO_B samos_reset
xbias   VDD VSS IBIAS_CA IBIAS_FILTER samos_bias
xwlogic LOGIC_CLK VSS cparasitic c=40f
voffset HELD held_offset {held_offset}
lhold   held_offset SN 1g
.ends stab_array

* The charge amplifier's loop is open between its input SG and the summing node SN.
.subckt stab_amp_loop VDD VSS VREFP VREFM VREFN VCM CLK HIA LOB SG SN
xarray  VDD VSS VREFP VREFM VREFN CLK HIA LOB SN HELD IBIAS_CA IBIAS_FILTER stab_array
xamp    VDD VSS IBIAS_CA VCM SG HELD samos_charge_amp
xfilter VDD VSS IBIAS_FILTER VCM HELD OUT samos_filter
rload   OUT VSS 10k
cload   OUT VSS 20p
.ends stab_amp_loop

* The filter op-amp's loop is open between its output FA and the network with
* the rated load FO.
.subckt stab_filter_loop VDD VSS VREFP VREFM VREFN VCM CLK HIA LOB FA FO
xarray  VDD VSS VREFP VREFM VREFN CLK HIA LOB SUM HELD IBIAS_CA IBIAS_FILTER stab_array
xamp    VDD VSS IBIAS_CA VCM SUM HELD samos_charge_amp
xfamp   VDD VSS IBIAS_FILTER VCM INN FA samos_filter_amp
xfnet   HELD INN FO VSS samos_filter_network
rload   FO VSS 10k
cload   FO VSS 20p
.ends stab_filter_loop

* ------------------------------------------------------------------------------
* Supply, references and state
* ------------------------------------------------------------------------------
.param clk_level=0 hi_level=0 lo_level=0 held_offset=0
* The copies share these nodes, so every source is stiff: any impedance here
* would couple one copy's injection into the others.
vsupply vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefm vrefm 0 0.5
vrefn vrefn 0 0
vvcm  vcm 0 0.45
vclock clk 0 {clk_level}
vhi    hia 0 {hi_level}
vlo    lob 0 {lo_level}

* charge amplifier: voltage injection, then current injection
xca1 vdd 0 vrefp vrefm vrefn vcm clk hia lob sg1 sn1 stab_amp_loop
vca1 sg1 sn1 dc 0 ac 1
xca2 vdd 0 vrefp vrefm vrefn vcm clk hia lob sg2 sn2 stab_amp_loop
vca2 sg2 sn2 dc 0 ac 0
ica2 0 sg2 dc 0 ac 1

* filter amplifier, in the zero phase of the chain
xfl1 vdd 0 vrefp vrefm vrefn vcm clk hia lob fa3 fo3 stab_filter_loop
vfl3 fo3 fa3 dc 0 ac 1
xfl2 vdd 0 vrefp vrefm vrefn vcm clk hia lob fa4 fo4 stab_filter_loop
vfl4 fo4 fa4 dc 0 ac 0
ifl4 0 fo4 dc 0 ac 1

.option rshunt=1e12
.csparam vdd={vdd}

.control
* a shell variable, since the vector vdd is gone once the first analysis has
* made its own plot
set supply = $&vdd

* margin of T = (Tv Ti - 1)/(Tv + Ti + 2), with -1 where no crossover is found
let margins = vector(5)
let crossings = vector(5)
foreach state 1 2 3 4
  if $state eq 1
    alterparam clk_level=0
    alterparam hi_level=0
    alterparam lo_level=0
    alterparam held_offset=0
  end
  if $state eq 2
    alterparam clk_level=$supply
    alterparam hi_level=0
    alterparam lo_level=0
    alterparam held_offset=0
  end
  if $state eq 3
    alterparam clk_level=$supply
    alterparam hi_level=$supply
    alterparam lo_level=0
    alterparam held_offset=-0.21875
  end
  if $state eq 4
    alterparam clk_level=$supply
    alterparam hi_level=0
    alterparam lo_level=$supply
    alterparam held_offset=0.25
  end
  * At the operating point each amplifier's input sits at VCM, and the gate of
  * each charge amplifier's XM7 at its bias VBN2 (no DC flows in its 20 MOhm):
  * read after the AC analysis from the VGS of the input pair, and of XM7 and
  * its mirror XMN2. At slow_cold states 3 and 4 have each come out of ngspice's
  * transient op with HELD far from its level, or with that gate tens of mV
  * off, and their margins were read there: the transient op runs 10 us,
  * against 120 us for the gate, and cannot hold a loop that the bench closes at
  * DC only through a 1 GH inductor. The analysis runs with the default dynamic
  * gmin stepping and, where that leaves a figure more than 5 mV off, again with
  * 100 gmin steps; a miss after that fails the run. The filter's input is
  * checked in state 1 alone, where its margin is read: with HELD held at a
  * drive level the filter's output is driven past its swing.
  option gminsteps=1
  reset
  foreach attempt 1 2
    if $attempt eq 1
      ac dec 40 1k 2g
    end
    if $attempt eq 2
      if op_error_mv gt 5
        echo "state $state: again with 100 gmin steps"
        option gminsteps=100
        ac dec 40 1k 2g
      end
    end
    let op_error = 0*vector(10)
    let op_error[0] = abs(@n.xca1.xamp.xm1.nsg13_lv_pmos[vgs] - @n.xca1.xamp.xm2.nsg13_lv_pmos[vgs])
    let op_error[1] = abs(@n.xca2.xamp.xm1.nsg13_lv_pmos[vgs] - @n.xca2.xamp.xm2.nsg13_lv_pmos[vgs])
    let op_error[2] = abs(@n.xfl1.xamp.xm1.nsg13_lv_pmos[vgs] - @n.xfl1.xamp.xm2.nsg13_lv_pmos[vgs])
    let op_error[3] = abs(@n.xfl2.xamp.xm1.nsg13_lv_pmos[vgs] - @n.xfl2.xamp.xm2.nsg13_lv_pmos[vgs])
    if $state eq 1
      let op_error[4] = abs(@n.xfl1.xfamp.xminp1.nsg13_lv_pmos[vgs] - @n.xfl1.xfamp.xminn1.nsg13_lv_pmos[vgs])
      let op_error[5] = abs(@n.xfl2.xfamp.xminp1.nsg13_lv_pmos[vgs] - @n.xfl2.xfamp.xminn1.nsg13_lv_pmos[vgs])
    end
    let op_error[6] = abs(@n.xca1.xamp.xm7.nsg13_lv_nmos[vgs] - @n.xca1.xamp.xmn2.nsg13_lv_nmos[vgs])
    let op_error[7] = abs(@n.xca2.xamp.xm7.nsg13_lv_nmos[vgs] - @n.xca2.xamp.xmn2.nsg13_lv_nmos[vgs])
    let op_error[8] = abs(@n.xfl1.xamp.xm7.nsg13_lv_nmos[vgs] - @n.xfl1.xamp.xmn2.nsg13_lv_nmos[vgs])
    let op_error[9] = abs(@n.xfl2.xamp.xm7.nsg13_lv_nmos[vgs] - @n.xfl2.xamp.xmn2.nsg13_lv_nmos[vgs])
    let op_error_mv = 1e3*vecmax(op_error)
  end
  echo "state $state: amplifier inputs and XM7 gates within $&op_error_mv mV of VCM and VBN2"
  if op_error_mv gt 5
    echo "Error: state $state: an amplifier input or an XM7 gate is $&op_error_mv mV off, so this is not the loop's operating point"
  end
  let tv = -v(sn1)/v(sg1)
  let ti = i(vca2)/(1 - i(vca2))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopphase = cph(loop)*180/pi
  let fc = -1
  let pc = 0
  meas ac fc when loopdb=0 fall=1
  meas ac pc find loopphase when loopdb=0 fall=1
  let index = $state - 1
  let margins[index] = 180 + pc
  let crossings[index] = fc
  if $state eq 1
    let tv = -v(fa3)/v(fo3)
    let ti = i(vfl4)/(1 - i(vfl4))
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loop)
    let loopphase = cph(loop)*180/pi
    let fc = -1
    let pc = 0
    meas ac fc when loopdb=0 fall=1
    meas ac pc find loopphase when loopdb=0 fall=1
    let margins[4] = 180 + pc
    let crossings[4] = fc
  end
end

if vecmin(crossings) < 0
  echo "Error: a loop gain did not cross 0 dB"
end
let pm_zero_deg = margins[0]
let pm_drive_deg = min(margins[1], min(margins[2], margins[3]))
let pm_charge_amp_deg = min(pm_zero_deg, pm_drive_deg)
let pm_filter_amp_deg = margins[4]
let ugf_zero_mhz = crossings[0]/1e6
let ugf_drive_mhz = crossings[1]/1e6
let ugf_filter_mhz = crossings[4]/1e6
echo "pm_zero_deg = $&pm_zero_deg"
echo "pm_drive_deg = $&pm_drive_deg"
echo "pm_charge_amp_deg = $&pm_charge_amp_deg"
echo "pm_filter_amp_deg = $&pm_filter_amp_deg"
echo "ugf_zero_mhz = $&ugf_zero_mhz"
echo "ugf_drive_mhz = $&ugf_drive_mhz"
echo "ugf_filter_mhz = $&ugf_filter_mhz"
.endc
