.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the Samos design review and their tests
.. ----------------------------------------------------------------------------

=======================
Samos design review
=======================

The plan was reviewed before design by reviewers who had the requirements and
the plan only. They worked concrete cases through it and reported the faults that
they could show. The plan carries every fix below. A second reading of the plan
and the specification, with no simulation, added cases C1 and C2. The first
transistor cut was then read block by block, and its findings F1 to F5, with F6 to
F11 from a further reading of the amended plan, follow. The drawn circuit and its
model were read last, with the inl record rerun with SUM and every bottom plate
saved; findings G1 to G8 come from that reading, and H1 to H8 from one more
reading of the amended plan, which simulated nothing.

1. Findings
===========

The table gives each finding, the fix taken and the test or run that covers it.
Where a fix leaves a row unmet, signoff/pending lists the row with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A -1 dBFS tone centred on code 0 passes code +7 and the second-order loop
       runs away (SQNR 33 dB against 95.5 dB when centred on code -0.5).
     - serious
     - The tone is centred on code -0.5, 0 dBFS is 8 LSB peak, and the modulator
       prints its overload count.
     - Row modulator_sqnr (bench sqnr, at least 90 dB). The case
       tests/cases/modulator_tone_on_code_0.toml must report overload (pytest).
   * - R2
     - The filter integrates HELD, so a code-dependent pulse area gives harmonics
       that the sampled-level INL cannot see (HD3 near -51 dBc when the return
       ran at unity feedback).
     - serious
     - The return mirrors the drive by charge transfer, and the reset closes
       100 to 150 ns after CLK falls. Pulse area budgeted at 1e-4 of full scale.
     - Row pulse_area (bench full, every corner). Not met (F1).
   * - R3
     - A lower VCM put HELD below 4 UT across the output NMOS at slow_hot, and
       the loaded gain fell to 57 to 65 dB.
     - serious
     - VCM is 0.45 V (F3), so HELD spans 0.23 to 0.70 V.
     - Rows output_headroom and input_headroom (bench headroom, codes +7 and -8
       held, every corner).
   * - R4
     - OUT fell to 0.155 V at code -8 before offset.
     - moderate
     - OUT rests near 0.55 V through a resistor from the filter's virtual ground
       to VSS, so it spans 0.3 to 0.8 V.
     - Bench headroom reads the OUT extremes at every corner; row
       filter_load_swing.
   * - R5
     - The filter's input resistor limits the charge amplifier's second-stage gain.
     - moderate
     - Every charge-amplifier bench keeps the filter attached; 240 uA budget.
     - Benches stab, settle, inl and full all carry the filter with its
       rated load.
   * - R6
     - A weak VREFM or reset gate at slow_cold leaves a residue that follows the
       previous code's sign.
     - moderate
     - Both gates sized at slow_cold with body effect, NMOS-led, under 700 Ohm.
     - Rows residue_code0 (at most 0.3 mV) and residue_plate (at most 0.5 mV)
       of bench settle (pattern 0, +7, 0, -8, 0), at every corner.
   * - R7
     - The zero-phase loop left out the reset switch, and a W/L 10 reset NMOS cut
       the margin from 63 to 53 degrees.
     - moderate
     - The zero-phase margin includes the reset and the mid gates as transistors.
     - Row pm_charge_amp (bench stab, zero and drive phases, every corner).
   * - R8
     - Filter resistors up to 25 kOhm gave 14 uV at slow_hot by themselves.
     - moderate
     - Filter resistors of 6 to 24 kOhm of rsil (R2 is 24 kOhm for the gain of -2),
       budgeted at 10 uV.
     - Row noise (bench noise, every corner), whose post prints the breakdown
       by block, and rows rsil_noise and rppd_noise (each resistor alone in
       .noise against 4kTR).
   * - R9
     - The kT/C line left out the reset gate's own kT/CF.
     - moderate
     - The kT/C term is integrated as charge on the isolated summing node. The
       simulated sample is 258 uV rms at slow_hot against 47 uV for kT/CF
       alone, because the op-amp's zero-phase noise times Csum / CF dominates
       (design notes, section 8), so the term exceeds its budget.
     - The model bench prints the sample (ktc_sample_uv) beside the hand value
       of kT/CF (ktc_reset_hand_uv) at every corner; row model_sndr.
   * - R10
     - One period of the specification's tone is 1986 conversions, 30 to 80 minutes
       on one thread.
     - moderate
     - The tone bench runs at fs/128 for one period after 16 settling
       conversions. The specification's tone at 33/65536 of fs runs in the
       real-number model.
     - Bench tone, timed in CI at typ (the time is in the run's log), and row
       model_sndr (bench model, every corner).
   * - R11
     - A clock stopped high keeps the drive on and leakage walks HELD.
     - moderate
     - CLK must stop low, where the zero phase closes; a clock stopped high holds
       the last code.
     - Row stopped_clock (bench stopped, typ): OUT within 1 LSB of its rest
       level over the last 10 us of 50 us after CLK stops low after code -8.
   * - C1
     - The filter op-amp's 80 uA cannot drive the rated 10 kOhm load: at
       OUT = 0.8 V the load and the feedback resistor take about 110 uA, and only
       the phase-margin row named the load.
     - serious
     - The load returns to VSS. The filter op-amp has a push-pull output stage,
       and every bench that uses OUT attaches the rated load.
     - Rows filter_load_swing and output_headroom (bench headroom) at every corner.
   * - C2
     - The SNDR figure stops at HELD, so filter distortion is never counted; a 1 %
       second harmonic would leave 40 dB at OUT.
     - serious
     - The filter's harmonics into the rated load are a row at every corner. The
       model takes the filter's DC transfer into the rated load before its SNDR.
     - Row filter_distortion (bench filterhd) and row model_sndr, whose model
       maps each conversion's mean level through the filter's DC transfer.
   * - F1
     - The pulse area bows with the square of the code (1.85e-3 to 2.24e-3 of
       full scale over the corners), which the swap cannot move; SUM steps by up
       to 122 mV at the drive edge, beyond the input pair's linear range, and
       HELD slews.
     - serious
     - Larger input pair with its well on VDD, folded branches that carry the whole
       tail, a push-pull output sink. The area error is 3.0e-4 to 1.07e-3 of
       full scale over the corners (CI run on commit 0e7cd0e, extracted
       array), and a near-linear behavioural amplifier in the same chain still
       gives 3e-4 at typ, so the row stays open (design notes, section 5).
     - Rows pulse_area and area_harmonics (bench full, every corner); the edge
       bench's SUM steps as the stretch rows sum_step_drive and
       sum_step_return, and its HELD slope in the bench's log.
   * - F2
     - Output noise 24.1 uV at slow_hot against 20 uV.
     - serious
     - Breakdown by block, then a 1024 um2 pair and a degenerated mirror in the
       charge amplifier, and a larger pair, R3 halved and C1 and C2 rescaled in
       the filter.
     - Row noise (every corner) with its breakdown; rows rsil_noise and
       rppd_noise.
   * - F3
     - The output sink kept 21.5 mV over VDSAT at HELD = 0.18 V at slow_hot.
     - serious
     - VCM is 0.45 V, checked against the tails at slow_cold.
     - Rows output_headroom and input_headroom (every corner).
   * - F4
     - CI took 41 minutes.
     - moderate
     - The inl bench applies each code once, the tone records one period after
       16 settling conversions, the tone's rows come first and the
       stopped-clock row first among the project's rows, the rig's breakpoints
       cover only the windows of the delayed edges, and the extracted array's
       fingers are merged.
     - The CI run's wall time, in README.md.
   * - F5
     - The phase generator sat inside the drawn core.
     - moderate
     - samos_phase is its own schematic cell; samos_dac is the array and its
       drivers, drawn by layout/samos_dac.py.
     - The samos_dac configuration: DRC, LVS and the extracted INL row at every
       corner; the layout fault must fail LVS.
   * - F6
     - A larger input pair lowers beta and slows settling.
     - serious
     - The pair's area was chosen first (1024 um2 at L = 0.5 um); Cc is 8 pF.
     - Rows settling and pm_charge_amp (every corner).
   * - F7
     - A gain that sags at the HELD extremes bends the area.
     - serious
     - Gain-boosted folded cascode with a push-pull output.
     - Rows inl and pulse_area, and the op-amp's DC transfer with the filter
       attached in the model (rows model_sndr and model_agreement).
   * - F8
     - A slewing return leaves a residue at the reset that is not proportional
       to the code.
     - serious
     - As F1.
     - The edge bench's SUM excursion at every corner, rows pulse_area and
       residue_code0 (the code-0 level after +7 against the one after -8).
   * - F9
     - Slope-limited driver edges make the area follow each ramp's centroid.
     - serious
     - No slope limiting in the drivers, which are unchanged.
     - Row pulse_area.
   * - F10
     - The RC zero-phase delay spreads with the passives.
     - moderate
     - rppd delay kept; its spread is measured.
     - Rows zero_phase_return (at least 90 ns) and zero_phase_closed (at least
       60 ns) of the edge bench at every corner, and make crossings.
   * - F11
     - The reset's kT/C sample stays on HELD longer than the signal.
     - moderate
     - The model holds the sample from the reset's opening to its closing.
     - The model holds each sample for the measured time from the reset's
       opening to its closing (397 ns at slow_hot); row model_sndr.
   * - G1
     - A driven up unit's plate area was 120.50 V ns and a down unit's
       120.17 V ns at typ (0.28 %), 0.42 % at slow_cold and about as much at
       the sf and fs skews. The error is in abs(k), so the swap cannot move it.
     - serious
     - Each unit's own mid gate; four unit groups, each driven and returned
       by its own pair of line drivers, one step apart on both edges; a mid
       PMOS of 26.4 um, which returns an up plate about as fast at 1.08 V as
       at 1.2 V; the dummy on the plate set on the extracted array, so that
       the float's charge centres the difference (design notes, section 5).
       In the CI run on commit ca1151b: 0.008 % at typ and 0.010 % at
       slow_cold, met; 0.019 % at fast_cold and 0.032 % at slow_hot, missed;
       sf 0.003 % and fs 0.015 % by signoff sim before that run (extracted
       array). Listed in signoff/pending.
     - Row area_updown (bench inl, every corner), and the inl bench at sf and
       fs in make crossings.
   * - G2
     - An idle unit was held at VREFM only by small series pairs, so its plate
       followed SUM's steps and its area grew with abs(k).
     - serious
     - Each unit's mid gate is switched by a gate of its own, mgn = not (SEL
       and (HI or LO)), so it opens only in a selected unit and holds an idle
       one on VREFM for the whole conversion. The hold pairs are gone.
     - The idle-plate term of the inl bench (area_idle_fs) inside row
       area_even, every corner.
   * - G3
     - Charge held non-linearly at SUM, mostly the 2.18 pF gate of the input
       pair, bends the area even in k.
     - serious
     - Open: it follows the charge amplifier, which is not changed here.
     - Row area_even (bench inl, every corner), pending with its terms split.
   * - G4
     - SUM stepped by 78 to 97 mV at slow_cold and the amplifier slewed, so the
       area of SUM on its linear capacitance bends the area odd in k.
     - serious
     - The drive and the return of the four unit groups (unit index mod 4)
       are 2.6 ns apart at typ on both edges, so the SUM step fell to 50 to
       56 mV over the corners in the CI run on commit ca1151b (94.7 mV at
       slow_cold before). The amplifier's
       slewing and its gate charge stay, so row area_sum stays open until
       the charge amplifier is redone.
     - Row area_sum (bench inl), the stretch rows sum_step_drive and
       sum_step_return and row settling, every corner.
   * - G5
     - The reset's noise sample is 297 uV a conversion at typ.
     - serious
     - Open: it follows the charge amplifier and its zero-phase compensation.
     - The model bench's ktc_sample_uv at every corner; row model_sndr.
   * - G6
     - The model's trapped-charge probe leaves out the bottom plates.
     - moderate
     - Open, with the charge amplifier's work on the sample.
     - The model bench's sample with and without the plates, once.
   * - G7
     - CI took 39.4 minutes and about 16,400 s of one core; 28 runs of one
       whole-chain record took about 6,700 s of it.
     - moderate
     - The model bench prints the agreement from its own chain record and the
       agree bench is gone. The inl bench prints the area figures from its own
       record, with no record of its own.
     - The CI run's wall time in README.md and in signoff/pending (row
       ci:wall_time).
   * - G8
     - The crossings left out the sf and fs skews, where the up and down areas
       of G1 part.
     - moderate
     - make crossings runs the inl bench at sf and fs.
     - make crossings, recorded in the design notes.
   * - H1
     - Three of the four area terms are even in k and can add in phase.
     - serious
     - The even terms' signed sum stays under 5e-5 of full scale, the SUM term
       under 3e-5, and the up and down areas within 0.013 %.
     - Rows area_even, area_sum and area_updown (bench inl, every corner).
   * - H2
     - A smaller input pair raises the SUM step beyond the pair's linear range,
       and neither a series resistor nor a degenerated pair fits the power.
     - serious
     - Four unit groups from four pairs of global lines, each delayed
       alike on both edges. The spacing is set against the return: group 3
       returns about 8 ns after group 0 at typ, and every ns of it is taken
       from the zero phase, whose settling sets the code-0 residue at
       slow_cold (design notes, section 1).
     - The stretch rows sum_step_drive and sum_step_return, and row area_sum
       at slow_cold.
   * - H3
     - A series resistor on each plate puts the plate's noise inside the
       zero-phase loop and sits in the idle plates' hold path.
     - serious
     - No series resistor on the plates.
     - None needed.
   * - H4
     - The mid gate's charge lands on a selected plate with the same sign for
       either reference while the plate floats before its driver closes.
     - serious
     - Bounded, not removed: the float lasts one delay of the phase
       generator (6.4 ns at typ), and the dummy's width sets the plate's
       error. The figure stays far over 3 mV ns and stands in
       signoff/pending with its reason.
     - The inl bench's float_mvns at every corner (budget 3 mV ns, listed in
       signoff/pending while it is missed).
   * - H5
     - A gate of its own for each mid gate adds devices to every whole-circuit
       record.
     - serious
     - Each unit has its own mid gate, an OAI21 and an inverter, and the
       hold pairs and their inverter went: 17 devices a unit against 15, 544
       in the array. The CI run's total run time is in README.md.
     - The CI run's total run time, in README.md.
   * - H6
     - A unit 1.3 times larger would take the power to about 661 uW.
     - moderate
     - Open: the unit stays 9.6 um square until the charge amplifier's work
       needs a larger one, at most 1.2 times.
     - Row power.
   * - H7
     - With a Miller-set bandwidth, Cc of 8 pF and excess noise of 1.5, the
       sample is about 105 uV at 125 C.
     - moderate
     - Open: it follows the charge amplifier.
     - The model bench's ktc_sample_uv; rows residue_code0 and pm_charge_amp.
   * - H8
     - The plan's probe counted the units twice.
     - moderate
     - Open, with G6.
     - The model bench's sample with and without the plates, once.
   * - J1
     - At 20 Hz the pull-up's coupled gate stood still: THD -35.5 dB at
       slow_cold.
     - serious
     - PULLUP follows FIRST down to DC through a replica-biased resistor step.
     - Row filter_distortion_low (bench filterhd, every corner).
   * - J2
     - After 20 us at 0 V, nmos_gate's held charge released the start-up:
       restart 16.2 us at slow_cold.
     - serious
     - A cascoded copy of the core current releases the kick.
     - Row bias_restart (bench startup, every corner).
   * - J3
     - The datasheet's 'gates only' for VCM reads as leave for a
       high-impedance divider.
     - moderate
     - The Ports table asks for a low-impedance source and gives the margins
       with 1 kOhm.
     - Bench stab with 1 kOhm added, outside the project.
