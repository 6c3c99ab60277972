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
   * - With each unit's own mid gate and one pair of global lines (commit
       cbdaed9), a driven up unit's plate area was 0.45 % larger than a down
       unit's at typ and 0.70 % at slow_cold (inl bench, extracted array, run
       outside CI).
     - The down units started about 0.28 ns later than the up units at typ
       (0.76 ns at slow_cold), since DRV rose more slowly than DRVB fell, and
       returned 0.14 ns earlier, since the mid NMOS turns on sooner from a
       plate at 0 V. The plate's float before its driver closed added
       151 mV ns at typ.
     - The drive is staggered over four unit groups, each with its own line
       drivers, and the return and the float were balanced as in section 5
       (up and down plate areas).
   * - With the first four-group phase generator (a 7.5 ns group step), the
       code-0 residue rose to 0.313 mV at typ (settle bench, schematic array),
       over the 0.3 mV row.
     - Not isolated. HELD ends the zero phase on the far side of VCM from
       where the return left it, and typ, where the reset stays closed
       longest (123 ns against 99 ns at slow_cold), has the largest residue,
       so the zero phase's length does not set it there; at slow_cold it
       does (0.429 mV with 92.9 ns closed, 0.241 mV with 98.8 ns). The
       staggered return leaves HELD 1 to 2 mV from VCM when the reset closes.
     - Group steps of 2.6 to 7.5 ns at typ with zero-phase rppd of 226 to
       262 um gave 0.295 to 0.313 mV at typ (settle bench, extracted array
       from the 5.5 ns step on); the one that met typ, 3.5 ns with 235 um, left
       0.429 mV at slow_cold. Kept: 2.6 ns and 226 um, 0.301 mV at typ, 0.241
       at slow_cold, 0.196 at fast_cold, with 92.4 ns of return after the last
       group at fast_cold. The row stands in signoff/pending for the charge
       amplifier's work.
   * - The schematic inl bench stopped at slow_cold with 'timestep too small'
       17.6 ns after a CLK rise, with the first four-group phase generator.
     - Not isolated.
     - Not met again with the shorter steps; the extracted runs at slow_cold
       ran through. The rig's breakpoints lie 1 ns apart over the 52 ns after
       CLK rises and the 44 ns after it falls, over every group's edges at
       every corner.
   * - A shorter mid-gate-to-driver delay (rppd of 38 um) and line drivers of
       8 and 16 um made the up and down areas part further, -0.090 % at typ
       against -0.060 % (the array deck of section 5, schematic).
     - The up path's series PMOS pair is weaker than the down path's NMOS
       pair, so the up plate starts later whatever the line's edge: 0.14 ns
       after the down plate at typ with the sharper edges, 0.11 ns before.
     - Reverted; the delay and the line drivers stay as before.
   * - The inl bench's SUM term jumped by 0.12 V ns at two codes of the same
       record (codes -2 and +5 at typ), which alone gave area_sum 1.05e-3.
     - The split took SUM's reference level at the instant PH_ZERO crossed
       mid-supply, inside the reset gate's own edge, where a 0.1 mV glitch
       in one conversion moved the whole window's area.
     - The reference is SUM 2 ns after that crossing, once the reset has let
       go and before the mid gates move (samos/areas.py, with a test of a
       code-dependent kick at the opening): 4.4e-4 on the same record.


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
   * - The filterhd record at slow_cold started from an operating point with
       the charge amplifier's XM7 gate 49 mV above its bias and the supply
       current at 623 uA against 332 uA (the CI runs on commits 0e7cd0e and
       105e0e8; read from the logs after the run, and by an op of the same
       deck).
     - Newton's iteration, gmin stepping and source stepping failed there, and
       ngspice's transient op ran its default 10 us, against about 120 us for
       the gate's 20 MOhm and 5 pF. signoff printed a note that an operating
       point came from the transient fallback.
     - The deck runs the transient op for 2 ms in steps of at most 1 us, which
       leaves the gate within 1 mV of its bias. The harmonics at slow_cold fell
       from -86.2 to -93.4 dBc (signoff sim, filterhd at slow_cold, on the
       working tree after commit 105e0e8, schematic).
   * - In the stability bench at slow_cold, the fourth state (code -8 driven,
       HELD 0.25 V above VCM) came out of the transient op with HELD at 0.41 V
       instead of 0.70 V, and its margin (99.5 deg) was read there (CI runs on
       commits 0e7cd0e and 105e0e8). With 100 gmin steps in every state, the
       third state fell to the transient op instead, with HELD at 0.5 mV and
       XM7's gate 614 mV above its bias; with the default stepping again, the
       fourth state's transient op held the inputs within 0.7 mV of VCM (its
       gate was not read in that run).
     - The same fallback, which runs 10 us against the gate's 120 us and cannot
       hold the loop: the bench closes it at DC only through a 1 GH inductor.
     - After each state's AC analysis the bench reads its operating point from
       the devices: each charge amplifier's input (and in the first state the
       filter's) within 5 mV of VCM, from the VGS of the input pair, and each
       XM7 gate within 5 mV of VBN2, from the VGS of XM7 and its mirror XMN2.
       Where the default stepping misses, the analysis is run again with 100
       gmin steps; a miss after that fails the run. The filter's input is not
       checked in the drive states, where HELD held at a drive level drives the
       filter's output past its swing (its input 30 mV from VCM at typ). An
       op before each analysis did the same check at twice the time and was
       dropped.
   * - With the four unit groups, the headroom record stopped at fast_cold
       with 'timestep too small' 6.4 ns after a CLK rise, where the selected
       units' mid gates open.
     - A step across that edge failed from its own iterate, as in the entries
       above.
     - The rig's breakpoints lie 0.5 ns apart over the 20 ns after CLK rises;
       the record then ran through (output_headroom 132.9 mV at fast_cold). Two
       other tries on the same record, xtrtol of 5 and reltol of 1e-4, were
       stopped unfinished once this one had passed.
   * - With each unit's own mid gate, the stab bench found no operating point
       for its drive state of code -8 at slow_cold: an amplifier input stayed
       9.4 mV off after 100 gmin steps, and the bench fails such a run.
     - Not isolated; the state closes the charge amplifier's loop at DC only
       through a 1 GH inductor, and ngspice's transient op of 10 us is short
       against the 120 us of the gate that the bench checks.
     - A third try with a transient op of 400 us did not end within signoff's
       30 minutes and was dropped. Since the filter's pull-up gate is biased
       through XRBATTERY instead of 32 MOhm, every state finds its operating
       point at slow_cold within 1 mV at the first attempt (signoff sim of the
       stab bench: 58.7 and 71.2 deg); whether that change is the cause was not
       isolated.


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
       PMOS gate down until the core runs.
   * - samos_bias
     - The kick device leaked 68 nA at fast and hot.
     - It is narrow and long, with its source on the resistor top.
   * - samos_bias
     - After 20 us at 0 V the bias took 16.2 us to restart at slow_cold (row
       bias_restart; 0.17 us at typ).
     - The start-up released the kick on the level of nmos_gate, which kept
       0.27 V through the power-down at -40 C while cascode_gate fell to
       0.14 V, so the starved core regenerated alone. The kick is now
       released by a cascoded quarter copy of xm1 against a fixed 34 to
       131 nA pull-up. Tried first, in scratch runs of the bench's stimulus
       at slow_cold (schematic): a PMOS copy, which released on the kick's own
       current before nmos_gate charged (8.5 us at the first start), and
       uncascoded NMOS copies, which still read the held gate (3.5 us, and no
       restart in 29 us with a stronger pull-up).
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
   * - samos_filter
     - filter_load_swing fell to 22.7 mV at slow_hot once R3 was halved for
       noise.
     - OUT rests at VCM (R2 + 3 R3)/Rrest above VCM, so the rest dropped by
       21 mV. XRREST was shortened to 131 kOhm, which rests OUT at 0.565 V and
       leaves the pull-down 64 mV over VDSAT at slow_hot.
   * - samos_filter
     - The operating point at slow_cold failed in the stab and headroom benches
       after the input pair was split into six instances a side.
     - It depends on netlist order: the same devices converge with the INN and
       VCM instances alternating and with a two-device mirror stack, and fail
       grouped. The alternating order is kept, with a comment in the netlist.
   * - samos_filter
     - The filter op-amp gives 7.75 uV at OUT at slow_hot against its 6 uV line.
     - The pair's thermal noise at a 30 uA tail, times a noise gain of about
       3.2, is the floor; 6 uV needs 20 to 30 uA more than the op-amp's budget.
       The current was kept, and the resistors (8.5 uV) stay under their line,
       so filter and bias together give 11.65 uV against their 12.04 uV.
   * - samos_charge_amp
     - The first stage could deliver only about 20 uA into the Miller
       capacitor, and HELD slewed at 4 V/us after the large codes.
     - Its folded branches carried 10 uA against an 80 uA tail. The sinks carry
       70 uA (40 uA of the pair, 30 uA of the branch), degenerated by rppd
       against flicker.
   * - samos_charge_amp
     - The pair's flicker and the weak-inversion PMOS mirror gave 9.5 and 8.7 uV
       each at OUT at slow_hot.
     - The pair is 2048/0.5 um a side (1024 um2), and the mirror has 3 kOhm
       source resistors bypassed by 10 pF above 5 MHz. The noise row is met at
       every corner (14.7 uV at slow_hot).
   * - samos_charge_amp
     - Every whole-circuit transient at slow_cold (settle, edge) stopped at its
       operating point once the push-pull sink was in: gmin and source stepping
       both failed, and the nodes went to NaN.
     - The single 6250 um rhigh resistor that biases XM7's gate. With an ideal
       20 MOhm in its place the point converged. It is drawn as five 1250 um
       segments in series, as a serpentine would be, and converges.
   * - samos_charge_amp
     - The zero-phase margin was 33.6 deg at ff, 125 C, 1.08 V with bcs
       passives and 47.5 deg at ss, 125 C, 1.08 V with bcs passives (crossing
       run, section 6).
     - The gain-boost loops at 5 uA put a resonance near 50 MHz: the loop phase
       fell from -136 to -184 deg between 30 and 50 MHz. The boosters run at
       10 uA, which gives 55.2 deg at the first crossing and 49.4 deg at the
       second; more current or wider booster devices gave less. A 12 pF Miller
       capacitor gives 64 deg and more at both but slows the return phase, and
       the code-0 residue rose from 0.25 to 1.6 mV at slow_cold, so 8 pF was
       kept and the second crossing is listed in section 6.
   * - samos_charge_amp
     - The code-0 level after +7 and after -8 differs by 0.48 mV at ff, -40 C,
       1.32 V with wcs passives (crossing run), against 0.3 mV.
     - The summing node ends the zero phase 0.08 mV off its rest, of opposite
       sign after +7 and after -8. When the reset opens the error is held on
       the summing node, and the drive multiplies it by 1/beta, about 3. Part of
       it is the mirror's bypassed source node recovering through its 30 ns
       RC after the first stage left its linear range (without the bypass the
       figure is 0.42 mV); the rest was not traced. With the filter's new
       output stage and its pair's VCM side behind XRVCM and XCVCM
       (samos_filter below) the figure is 0.040 mV there (signoff sim of the
       settle bench at the crossing); the VCM path found at the sign-off
       corners is the likely cause, not isolated at this crossing.
   * - samos_filter
     - A -1 dBFS tone at 20 Hz came out with a THD (second to ninth harmonics)
       of -35.5 dB at slow_cold and -55.1 to -69.9 dB at the other corners,
       against -80 dB (filterhd bench, signoff sim at each corner).
     - The pull-up's gate followed FIRST only through the coupling capacitors,
       whose corner with the 32 MOhm gate resistor lay at 280 to 790 Hz, so at
       20 Hz the pull-up was a fixed current. At slow_cold it could not source
       the top of the swing, and elsewhere the stage was class A. PULLUP now
       sits a replica-biased resistor step above FIRST down to DC
       (XRBATTERY), and the THD is -90.9 to -92.4 dB.
   * - samos_filter
     - A floating class-AB pair between FIRST and PULLUP, tried first, gave
       -65 dB at 20 Hz at typ; with a cascoded mirror, -84 dB at typ and
       -78 dB at slow_hot.
     - The pair's translinear loop moves PULLUP by a ratio that follows the
       split of its current. The load always draws current from OUT, so the
       pull-up carries the swing and the ratio varied fourfold over it. Not
       kept; the resistor step moves PULLUP with FIRST at a fixed ratio.
   * - samos_filter
     - Two 8/1 um PMOS current sources feeding FIRST and the mirror raised the
       filter op-amp's noise at OUT from 6.1 to 17.4 uV at typ.
     - Their flicker enters FIRST as current. The injectors are 8/4 um with
       source resistors (1.7 and 1.2 uV at slow_hot; noise bench, signoff sim,
       schematic, commit 3b17730). The replica's NMOS noise
       reaches both injectors' gates and cancels only in part, because
       XRDIVIDE takes 30 % of XMINJP's current away from FIRST (2.6 and
       2.2 uV). Without XRVCM (next rows) the op-amp gave 8.8 uV against
       7.75 uV before, and the noise row 15.3 uV against 14.7 uV.
   * - samos_filter
     - With PULLUP following all of FIRST, the 15.625 kHz HD2 rose to
       -84.8 dBc at slow_hot, and at ff, 125 C, 1.08 V the mirror left
       saturation with FIRST at 0.28 V: -74.2 dBc there and -76.0 dB at 20 Hz.
     - The pull-up's transconductance alone grew with the swing. XRDIVIDE
       holds PULLUP to 70 % of FIRST, as the coupling capacitors do at high
       frequency, and the replica's NMOS is 1/33 of the pull-down, which
       raises the quiescent currents and FIRST's rest level with them:
       -83.9 dBc and -84.4 dB at that crossing (filterhd bench, signoff sim,
       schematic; the mirror's saturation there was not read again). At slow_hot the 15.625 kHz
       row stays at -86.4 dBc, against -89.6 dBc with the coupled gate.
   * - samos_filter
     - With the mirror devices twice as wide (256/10 um) the code-0 residue
       rose to 0.316 mV at typ in the CI run on commit c626ff1, over the
       0.3 mV row; with the narrower mirror and the larger quiescent currents
       it was 0.305 mV at slow_hot (settle bench, signoff sim).
     - The VCM sixths' gate capacitance to TAIL, which follows half of INN's
       ripple, drew up to about 120 nA from the VCM pin, and its 1 kOhm source
       in the rig moved the charge amplifier's reference with it. Over the
       drive of the code-0 conversion VCM moved by -26 uV after +7 and
       +30 uV after -8 at typ, and the residue followed 3.3 times the
       difference. With those gates on an ideal source the residue was
       0.012 mV at typ and 0.057 mV at slow_hot. The op-amp's sizing moved
       the figure (0.20 to 0.32 mV at typ over the sizings tried), not the
       path.
     - Replica NMOS widths of 0.5, 0.4 and 0.3 um left 0.293, 0.281 and
       0.266 mV at slow_hot, and XRVCM with 50 pF left 0.264 mV at slow_cold.
       XRVCM (9.8 kOhm) and XCVCM (100 pF) take the gates off the pin, and
       the mirror is back at 128/10 um: 0.004 to 0.224 mV over the corners
       (slow_cold). At slow_cold about 0.17 mV of it does not come through
       VCM, by the VCM records of the runs with and without XRVCM. XRVCM
       puts 7.7 uV at OUT at slow_hot, the largest of the op-amp's terms, and
       the noise row is 17.1 uV.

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
   * - In the first extraction of the four-group driver, each DRV line coupled
       64 fF to its own SEL and DRVB lines, and each SEL stub 3.4 fF to its
       unit's bottom plate.
     - The group lines ran side by side in the driver band and the left-hand
       bundle, and the SEL stub ran on the track beside the BP spine.
     - A VSS shield runs between every two group lines, in the band and in the
       bundle, and BP runs between the unit's own MGP and MGN spines, whose
       edges are opposite. Each group line now couples to VSS alone, and a
       plate sees 0.03 fF of its SEL and 7.01 and 7.03 fF of MGN and MGP.
   * - DRVB0 carried 1.6 % less capacitance than the other DRVB lines.
     - The DRVB stub of each driver lies beside the HIB spine of its left
       neighbour, and the first driver of each row, a group 0 unit, has none.
     - A VSS strip stands beside that stub. The twelve group lines now agree
       within 0.2 % for each kind.
   * - The Via2 of the bottom-plate spine on the landing bar came 0.3 um from
       the Via2 of the array track where that track landed at the bar's middle.
     - The spine's track moved off the bar's centre.
     - The bar's Via2 stays at the centre, where it merges with that track's,
       and a Metal3 strap joins it to the spine.
   * - The layout script stopped on its own check when the mid gate's OAI
       pull-down was given two fingers of 6 um.
     - The drawn logic rows take single-finger devices only.
     - The 12 um pull-down, the 8 um pull-up and the 8 um PMOS of the mid
       gate's inverter are single fingers, in the schematic and the layout
       alike.
   * - DRC rule LU.a (P+ active at most 20 um from an n-well tie) failed at 64
       places with a mid PMOS of 26.4 um in four fingers.
     - The taller mid PMOS pushed the up pair below it more than 20 um from
       the well tie at the VDD rail.
     - Six fingers of 4.4 um, which keep the rows' height. The array measures
       41,730 um2 (signoff's area figure).
   * - On the extracted array a selected plate rose by about 13.5 mV at typ
       while it floated before its driver closed, against -1.5 mV on the
       schematic, and up areas came out 0.11 to 0.16 % larger than down areas.
     - Not isolated: the extra charge comes with the drawn wiring around the
       plate and its unit's gate nets.
     - The dummy's width is set on the extracted array (section 5).


5. Pulse area
=============

The pulse-area row (at most 1e-4 of full scale) is still missed after the
attempts below. Each was run through the full bench at typ with the schematic
array and the first filter, at VCM = 0.45 V, where the first cut gives 1.73e-3.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change at the cause
     - Area error at typ
   * - 1
     - A 2048/0.5 um pair (1024 um2 is kept), folded branches of 30 uA so that the
       first stage can deliver its whole tail both ways, stronger gain boosters
       and a degenerated mirror. The SUM step at typ fell from 122 to 88 mV.
     - 3.06e-3, worse
   * - 2
     - The pair's n-well on VDD instead of on its common source. The well and
       the gate-bulk capacitance were charged every time SUM stepped below VCM,
       once per conversion for either sign, which bends the area evenly.
     - 1.50e-3
   * - 3
     - A push-pull output sink: XM7's gate is capacitor-coupled to the first
       stage, so that HELD falls as fast as it rises. Then an 8 pF Miller
       capacitor with 105 uA in the output stage, for the zero-phase margin.
     - 0.99e-3, then 0.93e-3 (1.55e-3 at slow_cold)

A behavioural amplifier that is linear over any input (a scratch study, never in
the design) put in the same chain still gives 3.0e-4 at typ, with the same even
bow. About a third of the error therefore comes from outside the charge
amplifier, from the array, its drivers and switches and the reset, and the
amplifier alone cannot meet the row. The SUM step is still 70 to 92 mV over the
corners (edge bench), so the amplifier's input stage still leaves its linear
range at the edges, and HELD still moves at 6 to 12 V/us after them. The next
levers are an input stage that stays linear over 100 mV and a study of the
edge-timing difference between the PMOS and NMOS drivers. The row stays in
signoff/pending with its best figure.

The inl bench splits each code's area of HELD - VCM by the charge on SUM
while the reset is open, into the driven plates, the idle plates, SUM on its
linear capacitance (the array, its wires, the wiring on SUM and the input
pair's small-signal gate capacitance, with CF) and the remaining non-linear
charge. A plate counts as driven when it leaves VREFM by a quarter of its
reference step, so a unit that fails to move shows in the figures. One
signoff sim of the bench at typ on commit 40963fe (extracted array) gave the
following figures, each term's deviation from a line over the 16 codes being
given in full scale.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure at typ
   * - driven plates
     - 120.48 V ns a driven up unit and 120.16 V ns a down unit (0.27 %),
       3.35e-4
   * - idle plates
     - 3.6e-5
   * - SUM on its linear capacitance
     - 3.65e-4
   * - remaining charge at SUM
     - 6.95e-4, with the input pair's gate at 2.19 pF
   * - driven, idle and remaining together
     - 3.79e-4
   * - driven plates' float before the driver closes
     - 104 mV ns (about 16 mV for 6 ns, the same sign for both references)

The first three terms carry all but 0.005 % of the total area's slope over the
codes. The remaining term is about -1.65 V ns at every code and varies by
0.13 V ns.

Up and down plate areas
-----------------------

Row area_updown asks that a driven up unit's plate area and a down unit's
agree within 0.013 % at every corner and at the sf and fs skews. The area
moves with the drive's start and end, the return to VREFM from either
reference, the charge that the drive switches leave on the plate at the end
of the drive, and the mid gate's charge on the plate while it floats between
its mid gate opening and its driver closing; the last has the same sign for
either reference, so it shows as a difference of the two areas (Samos
architecture plan, section 3). The attempts below were judged on the inl
bench's figures or, where named, on the array deck: samos_dac and
samos_phase alone, SUM and HELD held at 0.45 V by sources and one up and one
down unit in each group, run at six corners outside CI and not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Difference of the up and down areas, signed where the sign was read
   * - 1
     - Each unit's own mid gate, one pair of global lines (commit cbdaed9)
     - +0.446 % at typ, +0.699 % at slow_cold (inl bench, extracted)
   * - 2
     - Four unit groups, each with its own line drivers, one step apart on
       both edges; an OAI pull-down of 12 um for a fast opening; mid NMOS
       32 um and mid PMOS 17.6 um; down pair 15 um; dummy 6 um
     - -0.062 % at typ (inl bench, schematic); -0.030 to -0.083 % over six
       corners, worst at fs (array deck)
   * - 3
     - Attempt 2 with a shorter delay from the mid gate to the driver and
       sharper line edges (section 1)
     - -0.090 % at typ, -0.079 % at fast_cold (array deck)
   * - 4
     - The up pair doubled, the down pair 6 or 8 um, the mid PMOS 26 to
       64 um, the dummy on either gate net
     - -0.50 to +0.71 % (array deck): the larger PMOS's charge on the floating
       plate ruled. A micrometre of dummy moved the difference by about
       0.06 % alike at every corner, so the float's charge sets the level and
       the return's strength the spread over the corners.
   * - 5
     - Attempt 2 with a 6.8 um dummy
     - -0.015 to +0.019 % over six corners (array deck); +0.112 % at typ,
       +0.155 % at slow_cold and +0.121 % at fast_cold on the extracted array,
       whose wiring left about 13.5 mV more on the floating plate at typ
   * - 6
     - Dummy 4.6 um, set on the extracted array
     - 0.005 % at typ and fast_cold, 0.011 % at sf, 0.005 % at fs, 0.041 % at
       slow_cold, 0.025 % at slow_hot (inl bench, extracted): the slow corners
       part, where VDD is 1.08 V and the mid NMOS helps an up plate back from
       VREFP with 0.58 V of VGS
   * - 7
     - Mid PMOS 26.4 um in six fingers, dummy 1.4 um (extracted)
     - -0.046 % at typ, -0.047 % at slow_cold, -0.049 % at fast_cold: the
       spread over these corners fell to 0.003 %
   * - 8, kept
     - Dummy 2.2 um (extracted), with the kept group step of 2.6 ns
     - 0.004 % at typ, 0.001 % at slow_cold, 0.006 % at fast_cold and 0.003 %
       at sf; 0.015 % at fs, the down area the larger, and 0.028 % at
       slow_hot, the up area the larger (119.36 against 119.33 V ns), both
       missed (inl bench at each corner before the CI run; sf and fs from
       bench/crossings.toml). With a 3.5 ns step the same array gave 0.009,
       0.006, 0.009, 0.011 and 0.026 % at typ, slow_cold, fast_cold, sf and
       slow_hot.

The row stands in signoff/pending at slow_hot and fs. The dummy sets the
level at every corner alike and the mid PMOS's width the spread between typ
and the 1.08 V corners, so what remains at slow_hot, where the temperature
and not the supply differs from slow_cold, needs a cause of its own, which was
not found.

Split at every corner
---------------------

The same split on the kept design, from a signoff sim of the inl bench at each
corner before the CI run (extracted array), after the SUM term's reference was
moved (section 1). Each figure is the term's worst deviation from a line over
the codes, in full scale.

.. list-table::
   :header-rows: 1

   * - Term
     - typ
     - slow_cold
     - fast_cold
     - slow_hot
   * - driven plates
     - 7.2e-5
     - 5.4e-5
     - 1.26e-4
     - 8.6e-5
   * - idle plates
     - 5e-7
     - 7.1e-6
     - 3e-7
     - 2.1e-6
   * - remaining charge at SUM
     - 6.11e-4
     - 9.39e-4
     - 7.10e-4
     - 4.70e-4
   * - driven, idle and remaining together (area_even)
     - 6.67e-4
     - 9.03e-4
     - 7.12e-4
     - 4.57e-4
   * - SUM on its linear capacitance (area_sum)
     - 4.17e-4
     - 3.51e-4
     - 6.79e-4
     - 2.34e-4
   * - float before the driver closes
     - 60 mV ns
     - 64 mV ns
     - 48 mV ns
     - 104 mV ns

The idle plates' share fell from 3.6e-5 at typ to under 1e-5 at every corner,
since an idle unit's own mid gate now holds it. The driven plates' share is
under 1.3e-4. What is left of area_even is the non-linear charge at SUM, and
of area_sum the amplifier's slewing; both wait for the charge amplifier.

6. Crossings of corners
=======================

`make crossings` ran each block's shortest bench and the edge bench once at
slow_cold and at three crossings that the sign-off corners leave out, on commit
cc62a92 on 2026-12-24: the extracted array, every other block as schematic.
fast_hot_lowv is ff, 125 C, 1.08 V with bcs passives; slow_hot_fp is ss, 125 C,
1.08 V with bcs passives; fast_cold_sp is ff, -40 C, 1.32 V with wcs passives.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_lowv
     - slow_hot_fp
     - fast_cold_sp
   * - pm_charge_amp (at least 55 deg)
     - 58.6
     - 55.2
     - 49.4, missed
     - 75.8
   * - pm_filter_amp (at least 55 deg)
     - 66.0
     - 62.4
     - 63.0
     - 64.1
   * - noise (at most 20 uV)
     - 10.38
     - 12.75
     - 13.38
     - 9.77
   * - bias_startup (at most 5 us)
     - 0
     - 0
     - 0
     - 0
   * - bias_supply (at most 10 %)
     - 1.61
     - 1.06
     - 3.10
     - 1.17
   * - filter_distortion (at most -80 dBc)
     - -86.2
     - -91.7
     - -90.8
     - -85.7
   * - settling (at most 250 ns)
     - 214.7
     - 131.9
     - 140.2
     - 206.7
   * - residue_code0 (at most 0.3 mV)
     - 0.251
     - 0.032
     - 0.094
     - 0.480, missed
   * - residue_plate (at most 0.5 mV)
     - 4.7e-5
     - 7.6e-4
     - 4.6e-4
     - 1.8e-5
   * - zero_phase_return (at least 90 ns)
     - 139.7
     - 97.7
     - 96.4
     - 141.5
   * - zero_phase_closed (at least 60 ns)
     - 102.8
     - 147.7
     - 147.9
     - 103.1

The edge bench's figures without a bound, at the same four corners: the SUM
step at the drive edge 94.5, 76.0, 78.1 and 87.0 mV; at the return edge 76.4,
62.6, 62.4 and 76.4 mV; the steepest HELD slope 7.2, 14.9, 11.3 and 11.5 V/us;
the zero-phase delay after CLK falls 147.2, 102.3, 102.1 and 146.9 ns.

In the first crossing run, on the previous design, the charge amplifier's
margin was 33.6 deg at fast_hot_lowv, and the settle and edge benches stopped
at their operating point at slow_cold; both are mended above (section 3). The
two rows still missed, pm_charge_amp at slow_hot_fp and residue_code0 at
fast_cold_sp, stood in signoff/pending with the analysis of section 3. The
crossings are not part of CI. The second is met since the filter's reference
input was filtered (section 3): 0.040 mV at fast_cold_sp by signoff sim of the
settle bench there, which gave settling of 208.3 ns and a return of 137.6 ns
after the last unit group. Of the target's other benches only stab, filterhd
and noise were rerun at the three crossings; their rows hold there except
pm_charge_amp at slow_hot_fp (49.4 deg).

The filter_distortion figure at slow_cold above came from an operating point
left unsettled by ngspice's transient fallback (section 2); with the fallback
run for 2 ms the same bench gives -93.4 dBc there. The crossing runs were not
repeated after that change, so whether the fallback was used at the three
crossings is not known.

The four-group drive was then checked at the crossings by signoff sim before
the CI run, not by the whole `make crossings`: the inl bench at sf and fs
(ss and ff process skews at 27 C and 1.2 V, typical passives) and the settle
bench at fast_hot_lowv and slow_hot_fp (extracted array, every other block as
schematic). The other benches of the target were not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf
     - fs
   * - area_updown (at most 0.013 %)
     - 0.003
     - 0.015, missed
   * - area_even (at most 5e-5)
     - 5.68e-4
     - 6.55e-4
   * - area_sum (at most 3e-5)
     - 4.55e-4
     - 4.18e-4
   * - float before the driver closes (budget 3 mV ns)
     - 72 mV ns
     - 66 mV ns
   * - inl (at most 0.25 LSB)
     - 0.0056
     - 0.0055

At fast_hot_lowv and slow_hot_fp the settle bench gave settling of 134.8 and
142.2 ns, a code-0 residue of 0.045 and 0.113 mV, SUM steps of 48.3 and
47.9 mV at the drive edge, a closed reset of 145.3 and 145.1 ns, and a return
of 93.3 and 89.8 ns after the last unit group: zero_phase_return misses by
0.2 ns at slow_hot_fp and stands in signoff/pending.

7. Sign-off runs
================

The following failures were met in the CI runs of the drawn design on
2026-12-24 (clean clone, empty HOME, 8 cores): in the first, on commit 1ebb0da,
unless the entry names another run.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - signoff stopped the rows rsil_noise and rppd_noise with an error before
       they ran.
     - Their deck holds one resistor alone in .noise and never reads the supply,
       which signoff refuses unless a row says why.
     - Each of the two rows gives its reason: the deck has no supply.
   * - signoff stopped the four goals on the edge bench's figures with an error.
     - A goal reads only rows of the specification, and the edge bench's SUM
       steps and HELD slope were not rows.
     - The SUM steps at the drive and return edges are stretch rows of the
       project (at most 70 mV, the input pair's linear range in the plan,
       section 3), printed and never gating.
   * - The planted start-up fault was not caught: the startup bench stopped with
       an error instead of printing a figure when the bias never started.
     - The bench's measurement of the 95 % time found no crossing and ngspice
       printed an error, which signoff counts as a bench that did not run,
       not as a missed row.
     - When the bias current ends below a 1 uA floor the bench prints a note
       and the record length after the supply ramp (29 us) as a lower bound of
       the start-up time, which misses the row. On a copy with the fault
       applied the row then missed at slow_cold.
   * - CI took 34.7 minutes against 30; the tone record alone took 34.2 minutes
       (2052 s) on one thread while the other benches shared the other cores.
     - 40 settling conversions before the record, and the rig's breakpoints
       2 ns apart over every window of the conversion.
     - 16 settling conversions, 8 us or about seven time constants of the
       filter's poles at 136 kHz (Q 0.70), and the rig's breakpoints only in
       the windows after the two clock edges where the delayed edges fall, 2 ns
       apart (but see the next entry).
       samos now refuses a record with fewer than 16 settling conversions or
       shorter than one period of its tone (two tests). A 20-conversion tone
       test took 179 s against 215 s, and the settle and edge benches, rerun at
       typ, slow_hot, slow_cold and fast_cold, still met their rows.
   * - In the second CI run, on commit d511d0f (28.0 minutes), the headroom
       record at fast_cold stopped with 'timestep too small ... cause
       unrecorded' at 3.5112 us, 11.2 ns after CLK rose; every other run ended.
     - The kit's OSDI restart from a failed iterate (section 2), at a delayed
       phase edge, once the breakpoints after CLK rises were 2 ns apart.
     - Breakpoints 1 ns apart again over the 20 ns after CLK rises, 2 ns apart
       over the 16 ns after it falls. The same record then ran to the end
       (output headroom 132.9 mV), and so did one with 1 ns points in both
       windows; the settle record at typ took 147 s with each of the three
       settings.

The CI runs on commits 0e7cd0e (third) and 105e0e8 (fourth, 26.1 minutes) ran
to the end with no failure of their own. The fifth, on commit ad5f5ee, took
23.8 minutes; samos stayed SIGNOFF OPEN on the rows listed in signoff/pending
and samos_dac passed. In it the stability bench read every state's operating
point within 1.0 mV of VCM and VBN2 at the four corners; one state, the fourth
at slow_cold, missed after the transient fallback and was run again with 100
gmin steps, which gave 0.29 mV. In the same run filter_distortion gave -89.6
dBc at worst (slow_hot; -93.4 dBc at slow_cold). signoff still notes that the
stab and filterhd benches took an operating point from ngspice's transient
fallback: both still reach it that way, filterhd by its 2 ms transient op and
stab where the default stepping fails, and the checks of section 2 are what
hold those points.

The seventh CI run, on commit 12ebb0b with the model, the encoder's benches
and the two new planted faults, took 46.3 minutes and failed.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The model and agree benches gave no figure at any corner. Their chain
       records held code 0 throughout, and one of them hung until its 20-minute
       limit.
     - The eight chain runs started together and loaded one encoder image by
       one path. Icarus runs inside ngspice, and the image came up with no
       ports ('mismatched XSPICE/co-simulator input counts: 3/0').
     - Each run loads its own copy of the image, and a chain log that names
       mismatched co-simulator ports stops the bench.
   * - The planted encoder fault was not counted as caught.
     - The testbench's failure lines began with 'error:', which signoff reads
       as a bench that could not run.
     - The lines begin with 'failure at conversion', and the figure is the
       count.
   * - The planted array fault ran on the old extraction, which signoff
       refused.
     - Its build step drew the layout again but did not extract it.
     - The build step is 'make layout extracted'.
   * - CI took 46.3 minutes against 30, 41 without the hung run. Every
       whole-circuit record ran slower than in the sixth run (the tone record
       2061 s against 1506 s), because the new benches kept every core busy
       for longer.
     - The code records spent 1 us before the clock and up to four
       conversions before the codes and after them, the headroom record held
       each extreme five conversions past its window, and the step pattern ran
       twice, once for the settle bench and once for the edge bench.
     - The clock starts at 0.3 us in the code and headroom records, the codes
       follow two leading conversions, and each record ends just after the
       next CLK edge (inl 9.35 us against 12 us, full 17.35 us against 20 us,
       headroom 22.3 us against 26 us). The settle bench also takes the edge
       bench's figures from its own record. Rerun at typ, the settle and
       headroom figures were unchanged, the INL moved from 0.0044 to
       0.0053 LSB and the function bench's level error from 0.0174 to
       0.0181 LSB.

The eighth CI run, on commit 352a9ff with these changes, passed (rc 0) in
43.2 minutes, still over the aim. The tone record took 2370 s and an inl run
about 500 s for 9.35 us, against 226 s for 12 us alone on the same machine, so
the whole-circuit runs are bound by the machine's throughput under load, and
the aim stays open in signoff/pending.

In the CI run on commit e170872, the two configurations no longer ask for more
runs than the machine has cores: samos_dac runs on one core and samos on the
other seven (the Makefile's signoff target). It passed (rc 0) in 39.4 minutes.
The tone record took 1783 s, an inl record 220 to 260 s, a function record 410
to 480 s and the stab bench 735 s at slow_cold, where one state's operating
point needs the second round of 100 gmin steps. The runs took about 16,400 s of
one core in all (14,460 s for samos, and samos_dac's core was busy for 1,990
s), so the eight cores could not end them in less than 34 minutes. signoff
starts the runs in the order of the rows, the specification's first, so the
project's stopped-clock and headroom records began 26 to 28 minutes in, and at
most five cores were busy over the last 8 minutes.

A longest step of 4 ns instead of 2 ns was tried on a scratch copy (signoff sim
of the tone bench at typ, of inl at the four corners with the mismatch samples
at typ and slow_hot, of full at slow_cold and of headroom at slow_cold and
fast_cold). The code records ran about a fifth faster and their figures moved
within the simulation's own scatter (INL 0.00527 to 0.00535 LSB at typ, 0.0051
to 0.0039 LSB at slow_cold, pulse area 1.073e-3 to 1.100e-3 at slow_cold). The
tone record took 1831 s with fewer runs beside it, no less than the 1783 s of
the CI run, because 56 % of the 73,842 steps of its 2 ns record are shorter
than the limit, in the edge windows where the breakpoints set them. The step
limit stays at 2 ns, the setting under which every record of the sign-off has
run to the end (section 2), and the aim stays open in signoff/pending.

The CI run on commit ca1151b (2026-12-25, clean clone, empty HOME, 8 cores),
the first of the four-group drive, failed (rc 2) after 4010 s, 66.8 minutes.
Three faults ended it; the first two are mended on later commits, and the
CI run on commit c626ff1 passed both; the third stands open.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Rows pm_charge_amp and pm_filter_amp were not measured at any corner:
       ngspice found too few nodes on the stab bench's phase generator.
     - The stab bench's four-group netlist was lost when a later edit of the
       same file was taken back before the commit, so the bench still named
       the single SEL, SELB, DRV and DRVB.
     - The four-group netlist is restored, as run at typ and fast_cold before
       the CI run (section 2).
   * - The planted driver fault was no longer caught: the inl bench's post
       stopped with an error under the fault, so row inl had no figure to fail.
     - With the up drive on the wrong line a plate sits off VREFM when CLK
       rises, the area split cannot be made, and the post exited with 1 before
       signoff could read the INL that it had printed.
     - A record and a netlist that cannot be read still fail the post; a split
       that the circuit's plates prevent leaves the INL and drops the area
       figures, so that their rows are not measured, with the cause on stderr
       (a test covers it). A cause printed as 'error:' made signoff void the
       whole run, so it is printed as a plain sentence. On a copy with the
       fault applied, the post then gives an INL of 1.855 LSB at typ from the
       same record (signoff sim of the inl bench at typ: row inl missed, the
       area rows not measured).
   * - The tone record at typ did not end within signoff's 60 minutes, so rows
       function_tone and power were not measured.
     - Not isolated in full. On 4 us of the same deck alone, with two more
       copies beside it, the rig's breakpoints cost 13 % (149.6 s against
       131.6 s with the earlier breakpoints); the rest is the larger array
       driver and its four groups' edges, and the load of eight busy cores.
     - Open in signoff/pending. A signoff sim of the tone bench at typ, alone
       on the machine, had not ended after 41 minutes, against 1783 s for the
       record on commit e170872 in CI; the record's length or its step count
       has to come down before CI can run it.

The CI run on commit c626ff1 (2026-12-25, clean clone, empty HOME, 8 cores),
the first with the filter's pull-up gate following FIRST down to DC, failed
(rc 2) after 4807 s, 80.1 minutes. The stab rows and the planted driver fault
passed.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Row residue_code0 was missed at typ: 0.316 mV against 0.3 mV (0.164 to
       0.316 mV over the corners).
     - The filter's input pair put its displacement current into the VCM pin
       that the charge amplifier shares (section 3).
     - The pair's VCM side is behind XRVCM and XCVCM (section 3).
   * - The tone record at typ again did not end within signoff's 60 minutes.
     - As in the run on commit ca1151b.
     - Open in signoff/pending.

The CI run on commit 3b17730 (2026-12-25, clean clone, empty HOME, 8 cores)
passed (rc 0) after 4735 s, 78.9 minutes, with every miss under a row of
signoff/pending. It gave a code-0 residue of 0.004 to 0.224 mV (slow_cold).
The tone record at typ again did not end within signoff's 60 minutes. Beside
the filter's own rows, area_sum fell to 6.2e-5 to 4.80e-4 (slow_cold) from
2.54e-4 to 6.94e-4 on commit c626ff1, while pulse_area rose to 1.35e-3 and
model_sndr fell to 53.7 dB at slow_cold (1.25e-3 and 54.8 dB), and
area_updown reached 0.0132 % at typ (0.006 %); none of these was isolated.

The CI run on commit 469f3bf (2026-12-26, clean clone, empty HOME, 8 cores),
whose start-up is released by a cascoded copy of the core current (section 3),
passed (rc 0) after 4634 s, 77.2 minutes, with every miss under a row of
signoff/pending and both planted faults of samos caught. bias_startup and
bias_restart gave 0 us at every corner, bias_supply 1.11 to 1.87 % (slow_hot)
and noise 10.74 to 17.06 uV (slow_hot). The tone record at typ again did not
end within signoff's 60 minutes. Among the other rows, pulse_area gave 1.34e-3
(1.35e-3 on commit 3b17730) and model_sndr 53.7 dB at slow_cold, area_updown
0.032 % at slow_hot (0.028 %) and residue_code0 0.007 to 0.224 mV (slow_cold);
the bias currents are those of the earlier start-up to five digits, and these
small moves were not isolated.

8. Real-number model
====================

The model (model/samos_model.sv) is driven by samos_rotator itself and, in its
bench, by the bench modulator. Each clock is one conversion. The charge of the
selected units, sum of C_i dV_i with dV_i = +0.5 V or -0.5 V, lands on CF, and
the held level follows from charge conservation on the summing node,

    CF (HELD - rest) = (CF + Csum) (g(HELD) - g(rest)) - sum of C_i dV_i,

where g is the charge amplifier's DC transfer (SUM - VCM against HELD) with the
filter and the rated load attached, and rest is the zero-phase level at which
g(rest) + VCM = rest. The pulse area is the rest area plus the code's pulse
width times (HELD - rest), and the reset's noise sample adds its rms times a
unit normal draw times the time from the reset's opening to its closing. OUT
is the filter's large-signal transfer at VCM plus the area over the period.

The model bench (python3 -m samos.model model) takes every parameter from
simulations at the corner under test, in its own folder:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - C_i, CF, wire capacitance on SUM
     - the extracted samos_dac netlist, each cap_cmim shape valued by an AC
       current at the corner, plus the wires from SUM to each bottom plate and
       to HELD
   * - unit mismatch
     - 1 % over the square root of the unit's area (0.104 %), drawn with seed 1
   * - g(HELD)
     - DC sweep of the charge amplifier, filter and bias, with a bench servo on
       SUM so that the op-amp's own loop gain sets each point
   * - filter transfer
     - a 15.625 kHz sine of 0.13 V at HELD into the filter and the rated load,
       as in the filterhd bench, OUT fitted with a cubic in its own
       fundamental
   * - noise sample
     - .noise of the whole circuit resting in the zero phase, output
       (SUM - HELD) + (Csum / CF) SUM, integrated from 1 MHz to 10 GHz; Csum
       takes the input device's whole gate capacitance
   * - pulse width per code, rest area, hold time
     - the whole chain applying every code once (the inl record), each code's
       area divided by the model's own level for the same units

The model bench feeds the chain's codes to the model with the nominal
capacitances and compares the held levels relative to code 0 (max_error_mv),
from the same chain record that gives the pulse widths. No level of the chain
enters the prediction.

The following failures were met while the model was built.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With ideal parameters the model gave 79.2 dB against the bare
       modulator's 95.7 dB.
     - The record started one conversion early, with the modulator's reset
       code, so it held 65535 tone samples and a zero and was no longer
       coherent.
     - The tone run skips the conversion after reset, as the modulator's own
       bench does; the ideal model then gives 95.73 dB.
   * - One tone run of 65536 conversions took 82 s in Icarus.
     - A linear search through each table and 20 iterations of the level.
     - Evenly spaced tables looked up by index, and 4 iterations, since g
       moves by microvolts: 5.4 s.
   * - The first chain record at slow_hot stopped the bench although ngspice
       ran to the end.
     - The bench failed on any line naming a singular matrix, which ngspice
       prints and recovers from during gmin stepping.
     - The bench fails on errors, aborted runs and 'timestep too small', and
       on any missing output.
   * - In the CI run on commit 352a9ff the model gave 15.8 dB at slow_cold
       against 53 to 63 dB at the other corners.
     - The filter's transfer came from a DC sweep, in which OUT stuck near
       0.68 V below a HELD of 0.42 V at slow_cold. The output stage is
       capacitor-coupled, so at DC its upper device carries only its bias,
       while the filterhd bench drives OUT to 0.78 V at 15.6 kHz.
     - The transfer is taken from a 15.625 kHz sine, OUT fitted with a cubic in
       its own fundamental. Its harmonics for the model's range are
       -102 dBc (slow_cold) and -106 dBc (typ); the filterhd row, -89.6 dBc at
       worst, keeps the part that a static curve cannot hold.
   * - The filter's DC sweep would not run.
     - samos_bias needs both its receivers; a resistor on IBIAS_CA is no
       receiver for a current source.
     - The charge amplifier is attached as a follower, as in the filterhd
       bench.

The model misses its SNDR row, and two terms each take it under 74 dB. At
typ (signoff sim of the model bench on commit 8ead117, extracted array, 63.2
dB) the model was run again from the same parameters with one term removed at
a time:

.. list-table::
   :header-rows: 1

   * - Parameters
     - SNDR (dB)
     - Largest tone (dBc)
   * - as simulated
     - 63.2
     - -65.5
   * - no reset noise
     - 64.9
     - -65.3
   * - every code with the mean pulse width
     - 67.8
     - -88.3
   * - both
     - 95.0
     - -108.1

The pulse-area bow of the pulse_area row (section 5) alone holds the model
at 64.9 dB, and that row stays missed after its three recorded attempts. The
reset's noise sample alone holds it at 67.8 dB. It is 297 uV rms against 43 uV
for kT/CF, and it reaches 74.9 dB only at 130 uV or less.

The noise sample is the charge amplifier's own noise in the zero phase,
multiplied by Csum / CF, 3.0 (Csum 6.76 pF with the input pair's 2.2 pF of
gate, CF 2.25 pF). Its density at the probe is flat at 23 nV/rtHz from 1 MHz (7.7
nV/rtHz at the input, about 3.2 times the pair's own noise power, from the
folding sinks, the mirror and the cascodes) and peaks at 33 nV/rtHz near 50
MHz, where the booster loops resonate. 87 % of it lies under 100 MHz. The
plan's budget line took 2kT/Cc with Cc of 8 pF for the op-amp, which with kT/CF
gives 118 uV a sample, 40 % of the simulated figure. Three changes were tried
on the zero-phase noise deck of the model bench at typ (scratch copies of the
schematic, never committed):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise sample (uV)
     - Model SNDR, noise alone (dB)
     - Cost
   * - Cc from 8 to 12 pF
     - 258
     - 69.0
     - a code-0 residue of 1.6 mV at slow_cold (section 3)
   * - reset switch at a quarter of its width
     - 205
     - 71.0
     - zero-phase margin from 65.9 to 55.8 deg at typ (signoff sim of stab),
       the code-0 residue from 0.267 to 0.280 mV against 0.3
   * - first stage at 1.5 times its current (tail 120 uA, sinks 90 uA),
       within the power row
     - 322
     - 67.1
     - none measured, since it was worse. The floor fell to 19.7 nV/rtHz, but
       the loop's bandwidth and its 50 MHz peak rose with the pair's gm.

The sample follows n kT / Cc of the zero-phase loop, so more current alone
does not lower it. Both terms need a new charge amplifier: a first stage
whose sinks and mirror add little to the pair's noise and a larger Cc with
the gm to keep the zero phase's settling, within the power row's 93 uW of
margin, and the pulse-area bow of section 5 removed. The row stands in
signoff/pending with its figure.

The stretch row of 1 % sub-array mismatch
reports the largest in-band tone of the whole model, which is the second
harmonic above. The tone that the 1 % itself adds is printed beside it
(tone_mismatch_added_dbc, -96.7 dBc at slow_hot). It is the swap that keeps it
there. A test of the model with ideal parameters shows that 1 % between the
sub-arrays does raise the in-band noise floor (95.7 to 77.0 dB), because the
swap also moves the shaped quantization noise near fs/2 into the band.

9. Rotation encoder
===================

The testbench (bench/hdl/samos_rotator_tb.sv) runs the encoder inside the model
with ideal parameters (tests/cases/model_ideal.txt) and checks each conversion
against its own reference of the four pointers and the swap: every hi and lo
line, hi and lo never both asserted, HELD against VCM - k LSB, and the balance
of use counts within each use. Its record applies every code twice in a row,
every pair of signs in both orders, 4096 random codes with a fixed seed, and
the modulator's tone for 65536 conversions, 69889 conversions in all. The reset
test (bench/hdl/samos_rotator_reset.sv) resets with the code unknown and with
the clock running, and counts unknown output bits over 24 conversions.
A copy of the encoder with the reset taken off the parity register gave 380
unknown bits, and one with it taken off any pointer 192.

flow/run takes the encoder through the stock OpenROAD flow of the kit on one
thread, with CORNERS = slow fast, the application's 500 ns period and a 5 %
derate, and reads setup and hold slack from the routed database at each corner
alone. In its first runs the clock root drove 16 leaf buffers against
Liberty's fanout limit of 8 with a buffer distance of 100 um. At 50 um the tree
has three levels and no electrical violation.
