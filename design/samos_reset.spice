* ------------------------------------------------------------------------------
* samos_reset.spice  transmission-gate reset across CF
* ------------------------------------------------------------------------------

.subckt samos_reset VDD VSS SUM HELD PH_ZERO PH_ZERO_B

* NMOS half carries the reset at slow_cold, where VGS is 0.68 V and the PMOS half is nearly off
XMN   SUM    PH_ZERO   HELD   VSS    sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ W/L = 77 in 5 um fingers, which lose less threshold to narrow width, 550 Ohm at slow_cold
XMP   SUM    PH_ZERO_B HELD   VDD    sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same overlap as XMN, so the gate feedthrough cancels

* The drains face SUM because they are the smaller diffusions. The PMOS drain
* still leaks about 0.7 nA to its well at 125 C, which walks HELD by 0.3 mV/us
* in the drive phase, the same for every code.

* Wire load
XCW1  HELD   VSS    cparasitic c=5f

.ends samos_reset
