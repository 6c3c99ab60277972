.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the Samos design review and their tests
.. ----------------------------------------------------------------------------

=======================
Samos design review
=======================

The plan was reviewed before design by reviewers who had the requirements and
the plan only. They worked concrete cases through it and reported the faults that
they could show. The plan carries every fix below. A second reading of the plan
and the specification, with no simulation, added cases C1 and C2.

1. Findings
===========

The table gives each finding, the fix taken and the test or run that covers it.
Where the covering bench is not built yet, the table names the bench that will
cover it, and signoff/pending lists it.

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
     - Row pulse_area (bench full, every corner). Not met yet.
   * - R3
     - A lower VCM put HELD below 4 UT across the output NMOS at slow_hot, and
       the loaded gain fell to 57 to 65 dB.
     - serious
     - VCM stays at 0.40 V and the output stage keeps 70 dB at HELD = 0.18 V.
     - Row output_headroom (bench headroom, codes +7 and -8 held, every corner).
       Not met at slow_hot.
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
     - Bench settle (pattern 0, +7, 0, -8, 0). Its comparison of the two code-0
       levels and the bottom-plate residue is not built yet.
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
     - Row noise (bench noise, every corner). Its breakdown by source is not
       built yet.
   * - R9
     - The kT/C line left out the reset gate's own kT/CF.
     - moderate
     - The kT/C term is 14 uV, integrated as charge on the isolated summing node.
     - The model bench, not built yet.
   * - R10
     - One period of the specification's tone is 1986 conversions, 30 to 80 minutes
       on one thread.
     - moderate
     - The tone bench runs at fs/128 for two periods after 40 settling
       conversions; the 1 kHz record is a make target of the model.
     - Bench tone, timed in CI at typ (the time is in the run's log).
   * - R11
     - A clock stopped high keeps the drive on and leakage walks HELD.
     - moderate
     - CLK must stop low, where the zero phase closes; a clock stopped high holds
       the last code.
     - A stopped-clock bench of the whole circuit, not built yet.
   * - C1
     - The filter op-amp's 80 uA cannot drive the rated 10 kOhm load: at
       OUT = 0.8 V the load and the feedback resistor take about 110 uA, and only
       the phase-margin row named the load.
     - serious
     - The load returns to VSS. The filter op-amp has a capacitor-coupled push-pull
       output stage and draws 155 uA, and every bench that uses OUT attaches the
       rated load.
     - Rows filter_load_swing and output_headroom (bench headroom) at every corner.
   * - C2
     - The SNDR figure stops at HELD, so filter distortion is never counted; a 1 %
       second harmonic would leave 40 dB at OUT.
     - serious
     - The filter's harmonics into the rated load are a row at every corner. The
       model will take the filter's large-signal transfer before its SNDR.
     - Row filter_distortion (bench filterhd). The model's use of it is not built
       yet.
