.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met on Samos, with cause and fix
.. ----------------------------------------------------------------------------

=====================
Samos design notes
=====================

Each entry is a failure met while Samos was built, with its cause and the fix
that was kept. Figures are from schematic simulations at the corner named unless
the entry says that the array was extracted.

1. Array and phase generator
============================

The following failures were met in samos_dac.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The reset stayed closed through the drive and opened in the return phase.
     - The inverter count from the zero-phase RC node to PH_ZERO was even.
     - PH_ZERO is taken after an odd number of inversions.
   * - The zero phase closed 105 ns after CLK fell at typ and 85 ns at fast_cold.
     - The RC was short, and the first inverter's threshold sat low.
     - rppd lengthened to 220 um and the first inverter given a 4:1 P/N ratio,
       for 123 ns at typ and 100 to 150 ns over the corners.
   * - With the first driver, a VREFM mid gate of 4 um measured 7.7 kOhm at slow_cold.
     - At 1.08 V the NMOS has 0.58 V of VGS against a threshold raised by body effect,
       and the PMOS half is nearly off.
     - The mid NMOS is 48 um (640 Ohm at slow_cold).
   * - DRV and DRVB never switched, and the units drove VREFN into VREFM.
     - An internal node named drvb is the same net as the port DRVB, since
       ngspice names are case-insensitive.
     - The internal node was renamed.
   * - A selected unit's bottom plate dropped by 86 mV (typ) while it floated
       between the mid gate opening and the driver turning on, for every code sign.
     - Channel and overlap charge of the 48 um mid NMOS land on the floating
       plate, which gives the pulse area a term in abs(k).
     - A 16 um dummy NMOS on the plate, switched by SEL after SELB, takes the
       charge back; the glitch is -6 mV at typ, -13 mV at slow_cold and +3 mV at
       fast_cold.
   * - The whole circuit ran 30 s per simulated microsecond, 80 minutes for the
       tone record.
     - 26 transistors per unit driver, 832 in the array.
     - Each path became a series pair gated by the code bit and a global line,
       15 transistors per unit.

2. Simulation of the whole circuit
==================================

The following failures were met in the whole-circuit benches. None of them is a
fault of the circuit, but each stopped a bench.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The encoder's outputs stayed unknown and the DAC saw code 0 throughout.
     - d_cosim passes no edge at time zero, so the asynchronous reset never fired.
     - The bench's reset starts high and pulses low after 50 ns.
   * - Transients stopped with 'timestep too small' at delayed phase-generator
       edges, at random corners, with both trap and gear.
     - A large step carried the trapezoidal method across an edge that follows a
       smooth RC ramp, and no smaller step converged from there.
     - A bench breakpoint source (1 ns apart in the windows after each clock edge
       where the delayed edges fall) keeps the steps small there. It drives only
       its own resistor.
   * - With gear and the breakpoints, transients still stopped with 'timestep
       too small ... cause unrecorded', about once per 100 to 200 us simulated.
       At fast_cold and slow_cold they fell 65 and 98 ns after CLK rose, 46 ns
       after it fell, and 96 ns after it fell: where the charge amplifier leaves
       its slew, and where the zero-phase edge follows its RC ramp.
     - The kit's transistors are OSDI models. Read in ngspice's OSDI load, they
       start Newton's iteration from the last solution, and a retry after a
       failed step from the failed iterate. A step of 7 ns across such an event
       failed, and every shorter retry then failed too. Runs with xtrtol of 14
       and 28 and no step limit failed in 3 of 6 tone records; breakpoints 1 ns
       apart over 250 to 420 ns alone did not help.
     - The decks pass a longest step of 2 ns to .tran, the breakpoints are 2 ns
       apart over the return of the plates, and xtrtol is 14. Tone records of
       this setting ran to the end at typ, slow_cold and fast_cold (scratch runs
       before the sign-off run, about 30 minutes each with seven runs sharing
       the machine), and every transient run of the CI run on commit e68093f
       ran to the end: 20 whole-circuit code and step records, four headroom records
       and the tone record.
   * - The operating point failed at slow_cold (gmin and source stepping).
     - The beta multiplier loaded by the amplifiers' large diodes did not
       converge by gmin stepping, and source stepping then failed in the array's
       logic.
     - .option rshunt=1e12 (1 pS per node), which is far below the summing node's
       own leakage.
   * - With XSPICE present, trtol fell to 1 and the tone record took three times
       as many time points.
     - ngspice lowers trtol for circuits with A devices.
     - The decks set xtrtol (7 at first, the default of plain circuits; 14 with
       the step limit above).
   * - Sample 6 of the mismatch run of the inl bench stopped at 9.014 us with
       'timestep too small ... cause unrecorded', 14 ns after CLK rose, on
       commit 58b7eed (typ, schematic with wire loads in the array).
     - The kit's OSDI restart from a failed iterate, as above. The record was
       rerun from the same deck: itl4 of 40, maxord of 2 and reltol of 1e-4 each
       stopped at the same instant, and xtrtol of 7 ran to the end.
     - None kept in this entry. The same sample ran to the end on commit cbb7137,
       whose array schematic has no wire loads; the whole-circuit runs of the CI
       run are the record of how often it recurs.
   * - The stopped-clock bench printed 'ambiguous output redirect' and no figure.
     - A '>' inside a control-block expression is read by ngspice as a redirection
       of output.
     - The comparison is written with 'gt'.
   * - The first stability bench showed crossovers ten times too low.
     - Its four loop copies shared a VCM node with 1 kOhm and 10 pF, which coupled
       the injections between copies.
     - The stability bench feeds its copies from stiff sources.

3. Blocks
=========

The following failures were met while the blocks were sized.

.. list-table::
   :header-rows: 1

   * - Block
     - Failure
     - Cause and fix
   * - samos_bias
     - A plain beta multiplier moved 17 % across the supply at typ.
     - The kit NMOS carries 27 % more current from VDS 0.3 to 0.9 V at L = 2 um.
       The core NMOS and the output mirrors are cascoded.
   * - samos_bias
     - A diode-stack start-up stayed in the zero-current state at slow_cold.
     - It injected only 6 nA into starved cascodes. A switched kick pulls the
       PMOS gate down until the NMOS gate rises.
   * - samos_bias
     - The kick device leaked 68 nA at fast and hot.
     - It is narrow and long, with its source on the resistor top.
   * - samos_charge_amp
     - The loaded gain was 72.7 dB.
     - The kit NMOS has an Early voltage of 1 to 3 V, and the 12 kOhm filter input
       left the second stage about 20 dB. A gain-boosted folded cascode gives 99 to
       105 dB.
   * - samos_charge_amp
     - HELD sat at 0.06 V in a drive-phase operating point at slow_hot.
     - 0.34 nA of leakage flowed through a 1 GOhm bench DC path. The stability
       bench uses a 1 GH inductor.
   * - samos_charge_amp
     - The zero-phase margin was 48 degrees at the fast and hot crossing.
     - The Miller capacitor is 5 pF with a 1.6 kOhm nulling resistor.
   * - samos_charge_amp
     - Input-referred noise of 13 uV.
     - The kit's flicker figure is given at 1 kHz, not 1 Hz. The input pair and
       sinks were made four times larger, for 8.1 uV, which still misses the
       1.2 uV of the budget.
   * - samos_filter
     - A class-A output stage gave HD2 of -59 dBc into the rated load.
     - The pull-up gate is capacitor-coupled to the first stage, so the output
       stage pushes and pulls.
   * - samos_filter
     - A 48 by 1 um input pair gave 45 uV of flicker noise.
     - 3072 um2 per side and a 30 uA tail.
   * - samos_filter
     - The injection bench read the margin 10 to 20 degrees high; the true
       margin was 47 degrees.
     - The zero resistor was cut to 4.2 kOhm, the Miller capacitor retuned and
       57 pF added on the virtual ground.

4. Drawn array and its extraction
=================================

The following failures were met while samos_dac was drawn and put back into the
benches.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - 22 of the 32 bottom-plate nets did not match at the first LVS.
     - The Via2 between each driver's landing bar and its bottom-plate spine was
       missing, so only the tracks that fell on the spine's column connected.
     - A Via2 is placed at the spine inside every driver.
   * - DRC rule M4.c1 failed when the script was run with an 11 um unit.
     - The Metal4 stub under each unit had a fixed length and lost its end margin
       past the farthest track at the wider pitch.
     - The stub length follows the pitch. DRC passes at units of 8.0, 9.6 and
       11.0 um; LVS holds at 9.6 um, the schematic's size.
   * - Magic reports rule MIM.i where a Via4 lies under a MIM, which the kit's
       KLayout deck does not check.
     - Via4 must stay 0.81 um clear of a MIM.
     - Every bottom-plate tap sits in the gap beside its unit.
   * - With the extracted array, the inl bench took 6.3 minutes at typ against
       2.9 minutes with the schematic, enough to push the tone record past the
       CI's time.
     - Magic writes each finger of a transistor as a device of its own, so the
       array's 480 transistors became 1088 OSDI devices.
     - make extracted merges the fingers of each device back into one device
       with ng fingers (samos/fingers.py); areas and perimeters are added on
       the net that each diffusion touches, and every wiring capacitor is kept.
       The sign-off configurations name this netlist as their extraction, and
       signoff matches it against the schematic. Held levels at typ agree with
       the unmerged netlist within 4.2 uV, and the run takes 3.7 minutes.
   * - The operating point of the inl bench failed at slow_cold with the
       unmerged extraction (gmin and source stepping both failed, KLU solver).
     - Not isolated. The default sparse solver converged on the same netlist,
       and so did KLU on the merged netlist.
     - The merged netlist, above. The samos_dac configuration then passed at
       every corner.
