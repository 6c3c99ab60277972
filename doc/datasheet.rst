.. ----------------------------------------------------------------------------
.. datasheet.rst  Samos 4-bit oversampled audio DAC
.. ----------------------------------------------------------------------------

==================================================
Samos 4-bit oversampled capacitive audio DAC
==================================================

1. Description
==============

Samos converts a 4-bit code (-8 to +7) every cycle of a 2 MHz clock into a
return-to-zero charge step. A split array of 16 up and 16 down cap_cmim units of
140 fF drives the summing node of a two-stage charge amplifier, whose feedback
capacitor CF of 16 units sets one LSB to 31.25 mV at HELD. A second-order
multiple-feedback filter with a gain of -2 smooths HELD into OUT. The sub-arrays
swap roles every conversion and each of the four uses rotates through its units,
so the mismatch inside a sub-array is shaped by 1 - z^-2 and the mismatch between
them falls at fs/2 - 2m fsig. The encoder is samos_rotator (SystemVerilog); the
modulator that feeds it belongs to the application.

The block diagram shows the signal path.

.. code-block:: text

   code[3:0] -> samos_rotator -hi/lo x64-> samos_dac --SUM--+--> samos_charge_amp --HELD--> samos_filter --> OUT
     clocked by LOGIC_CLK                 | 32 Cu + CF    |    (samos_reset across CF)      (MFB, gain -2)
                                          +-- CF to HELD -+
   CLK -> samos_phase -> SEL0..3 DRV0..3 DRVB0..3 (four unit groups), PH_ZERO, LOGIC_CLK
   samos_bias -> IBIAS_CA, IBIAS_FILTER

2. Ports
========

The top level design/samos.spice has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREFP, VREFM, VREFN
     - reference
     - 1.00 V, 0.50 V and 0 V. VREFM must sit at the midpoint of the other two,
       because an asymmetry gives even harmonics that the swap cannot remove.
   * - VCM
     - reference
     - 0.45 V, the charge amplifier's virtual ground and the filter's reference;
       gates only, but it must come from a low-impedance source, as in the
       sign-off benches, which drive it from an ideal source. The charge
       amplifier's input pair takes VCM directly, the filter amplifier's
       behind its own RC filter (section 5). With 1 kOhm in series and no
       decoupling, the charge amplifier's phase margin is 56.4 (slow_cold) to
       61.7 deg over the four corners, against 58.7 to 65.9 deg from the ideal
       source, and the filter amplifier's 63.0 to 72.4 deg, within 0.1 deg of
       its figures from the ideal source (signoff sim of the stab bench at the
       four corners: on commit 6df7c29 with that resistor added in each loop's
       copy, outside the project, and on commit d94085f as committed; extracted
       array, other blocks schematic). No larger source impedance was run.
   * - CLK
     - input
     - 2 MHz, high for the first half of each conversion. It must stop low.
   * - HI_A0..15, LO_A0..15, HI_B0..15, LO_B0..15
     - input
     - registered outputs of samos_rotator
   * - LOGIC_CLK
     - output
     - clock of samos_rotator, rising 3 ns or more after the mid gates close
   * - OUT
     - output
     - rests near 0.55 V and spans 0.3 to 0.8 V into 10 kOhm to VSS in parallel
       with 20 pF

3. Operating conditions
=======================

The corners of sign-off are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

4. Timing
=========

One conversion is one 500 ns clock period. The phase generator samos_phase
derives every edge from CLK, each at least 3 ns after the one before it within
a unit group. The four unit groups (unit index mod 4) follow one another by
2.6 ns at typ on both edges, so that the SUM step is spread over four smaller
steps.

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts
     - Reset
     - Selected units
   * - drive
     - CLK rises. The reset opens, then, group by group, the mid gates of the
       selected units and then their drivers; idle units stay on VREFM.
     - open
     - VREFP (positive codes) or VREFN (negative codes)
   * - return
     - CLK falls. Group by group the drivers turn off and the mid gates close;
       LOGIC_CLK rises after the last group's.
     - open
     - VREFM
   * - zero
     - 100 to 150 ns after CLK falls (rppd and cap_cmim delay).
     - closed
     - VREFM

HELD moves to VCM - k LSB in the drive phase and returns to VCM in the return
phase, so the pulse area, not the sampled level, is the output. A clock stopped
high holds the last code.

5. Blocks
=========

Each block is one file in design/.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Supply current at typ
   * - samos_dac
     - 32 units and CF (cap_cmim 9.6 by 9.6 um) in one common-centroid array
       with a ring of dummies, 32 unit drivers of 17 devices each: series
       switch pairs to VREFP and VREFN, a 32 um mid NMOS and a 26.4 um mid
       PMOS opened only in a selected unit by its own OAI21 and inverter, and
       a 2.2 um dummy on the plate; four unit groups (unit index mod 4) on
       their own SEL, DRV and DRVB lines. Drawn: 156.0 by 267.5 um (41730 um2)
     - about 7 uA idle, plus the switching charge
   * - samos_phase
     - phase generator (select and drive lines of four unit groups, 2.6 ns
       apart at typ on both edges, zero-phase delay of rppd and cap_cmim,
       rotator clock) and 10 pF of supply decoupling
     - the switching charge of the global lines
   * - samos_charge_amp
     - folded cascode with 10 uA gain boosters, a 2048/0.5 um PMOS input pair
       per side with its n-well on VDD, 70 uA folding sinks, a degenerated PMOS
       mirror, a push-pull output and an 8 pF Miller capacitor
     - 288 uA (HELD at VCM)
   * - samos_reset
     - transmission gate of 10 um NMOS and PMOS
     - none
   * - samos_filter
     - multiple-feedback section of rsil (12, 24 and 3 kOhm) and cap_cmim
       (372 pF and 50 pF, with 57 pF on the virtual ground), op-amp with a
       9216 um2 input pair per side and a push-pull output whose pull-up gate
       follows the first stage down to DC through a replica-biased resistor
       step; the pair's VCM side takes its gates through 10 kOhm with 100 pF
       to VSS
     - 177 uA (OUT at rest, 57 uA of it into the load; an operating-point
       run of the filterhd bench's circuit at typ on commit 3b17730,
       schematic)
   * - samos_bias
     - cascoded beta multiplier on rppd with a kick start-up, released by a
       cascoded copy of the core current, two 10 uA outputs
     - 26 uA

6. Encoder
==========

samos_rotator registers the code on LOGIC_CLK and drives 64 lines, each unit's
HI and LO, which change only while every unit rests at VREFM. It keeps one
pointer for each of the four uses (A up, A down, B up, B down), takes |k| units
from the pointer of the conversion's use, wrapping round the sub-array, and
advances that pointer by |k|. The parity register swaps the roles of A and B
every conversion. The routed encoder (flow/run, the kit's stock OpenROAD flow)
has 470 cells on 7385 um2.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Description
   * - clk
     - 1
     - LOGIC_CLK
   * - rst_n
     - 1
     - asynchronous reset, low active; clears the pointers, the parity and the outputs
   * - code
     - 4
     - two's complement, -8 to +7
   * - hi_a, lo_a, hi_b, lo_b
     - 16 each
     - registered unit selections of sub-arrays A and B

7. Results
==========

The CI runs on commit ca1151b, the first with the four unit groups and the
units' own mid gates, and on commit c626ff1 failed (design notes, section 7).
The run on commit 3b17730 passed with every miss under a row of
signoff/pending, which holds its figures. The figures below are still those of
the CI run on commit e170872, the design before them (`.ci/run` on a clean
clone with an empty HOME, 8 cores, 39.4 minutes), copied from
signoff's tables of that run. Each row gives its worst figure over the corners
and mismatch samples that it runs at, and the view that was simulated. In the
view "extracted array" the array and its drivers are the extracted layout
(Magic, capacitance only) and every other block is its schematic. The model's
parameters come from the same views at the same corner. The tone, power and
stopped-clock rows run at the typical corner only, as the specification allows,
and the encoder's rows are logic with no analog corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - View
     - Status
   * - function_tone
     - at least -0.5, at most 0.5
     - 0.0050909 dB
     - typ
     - extracted array, other blocks schematic
     - met
   * - power
     - at most 650
     - 557.32 uW
     - typ
     - extracted array, other blocks schematic
     - met
   * - inl
     - at most 0.25
     - 0.0052713 LSB
     - typ
     - extracted array, other blocks schematic
     - met
   * - inl_mismatch
     - at most 0.25
     - 0.0080751 LSB
     - typ sample 7
     - extracted array, other blocks schematic
     - met
   * - settling
     - at most 250
     - 213.62 ns
     - slow_cold
     - extracted array, other blocks schematic
     - met
   * - pm_charge_amp
     - at least 55
     - 58.616 deg
     - slow_cold
     - extracted array, other blocks schematic
     - met
   * - pm_filter_amp
     - at least 55
     - 63.835 deg
     - fast_cold
     - extracted array, other blocks schematic
     - met
   * - bias_startup
     - at most 5
     - 0 us
     - typ
     - schematic
     - met
   * - bias_supply
     - at most 10
     - 1.8678 %
     - slow_hot
     - schematic
     - met
   * - noise
     - at most 20
     - 14.705 uV
     - slow_hot
     - extracted array, other blocks schematic
     - met
   * - function
     - at most 0.5
     - 0.034326 LSB
     - fast_cold
     - extracted array, other blocks schematic
     - met
   * - model_sndr
     - at least 74
     - 58.946 dB
     - slow_cold
     - model
     - missed
   * - model_agreement
     - at most 2
     - 0.96913 mV
     - fast_cold
     - model against the chain (extracted array)
     - met
   * - model_tone_mismatch
     - at most -85
     - -61.882 dBc
     - slow_cold
     - model
     - missed (stretch)
   * - logic_bench
     - at most 0
     - 0 count
     - typ
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0 count
     - typ
     - RTL in Icarus
     - met
   * - logic_slack
     - at least 0
     - 0.1019 ns
     - typ
     - routed encoder
     - met
   * - logic_routed
     - at most 0
     - 0 count
     - typ
     - routed encoder
     - met
   * - modulator_sqnr
     - at least 90
     - 95.732 dB
     - typ
     - bench modulator
     - met
   * - stopped_clock
     - at most 1
     - 3.2e-06 LSB
     - typ
     - extracted array, other blocks schematic
     - met
   * - pulse_area
     - at most 0.0001
     - 0.0010733 FS
     - slow_cold
     - extracted array, other blocks schematic
     - missed
   * - area_harmonics
     - at most -80
     - -61.597 dBc
     - slow_cold
     - extracted array, other blocks schematic
     - missed
   * - output_headroom
     - at least 50
     - 63.598 mV
     - slow_hot
     - extracted array, other blocks schematic
     - met
   * - input_headroom
     - at least 50
     - 109.08 mV
     - slow_cold
     - extracted array, other blocks schematic
     - met
   * - filter_load_swing
     - at least 50
     - 63.598 mV
     - slow_hot
     - extracted array, other blocks schematic
     - met
   * - filter_distortion
     - at most -80
     - -89.64 dBc
     - slow_hot
     - schematic
     - met
   * - zero_phase_return
     - at least 90
     - 95.43 ns
     - fast_cold
     - extracted array, other blocks schematic
     - met
   * - zero_phase_closed
     - at least 60
     - 100.48 ns
     - slow_hot
     - extracted array, other blocks schematic
     - met
   * - rsil_noise
     - at least 0.99, at most 1.01
     - 1 ratio
     - typ
     - kit resistor
     - met
   * - rppd_noise
     - at least 0.99, at most 1.01
     - 1 ratio
     - typ
     - kit resistor
     - met
   * - residue_code0
     - at most 0.3
     - 0.26664 mV
     - typ
     - extracted array, other blocks schematic
     - met
   * - residue_plate
     - at most 0.5
     - 0.00045944 mV
     - slow_hot
     - extracted array, other blocks schematic
     - met
   * - sum_step_drive
     - at most 70
     - 94.677 mV
     - slow_cold
     - extracted array, other blocks schematic
     - missed (stretch)
   * - sum_step_return
     - at most 70
     - 76.137 mV
     - slow_cold
     - extracted array, other blocks schematic
     - missed (stretch)

The drawn array's own configuration gave an INL of 0.0053 LSB at worst (typ),
zero DRC errors and an LVS match.

The tone record at the other three corners ran outside CI (make tone-corners
on commit 7b961c1, whose circuit and tone bench are those of the run above,
extracted array and schematic blocks). Both of its rows held there:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone amplitude error (dB)
     - Power (uW)
   * - slow_hot
     - -0.104
     - 622.2
   * - slow_cold
     - -0.069
     - 336.5
   * - fast_cold
     - +0.094
     - 550.8

The power row binds at typ alone.

The filter's output stage was redrawn after that run, so that the pull-up's
gate follows the first stage down to DC, and the VCM side of its input pair was
put behind a 10 kOhm, 100 pF filter, which keeps the pair's displacement
current off the VCM pin that the charge amplifier shares. Its distortion rows
come from signoff sim of the filterhd bench at each corner (schematic), and
both hold at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - filter_distortion, 15.625 kHz (dBc)
     - filter_distortion_low, 20 Hz (dB)
   * - typ
     - -88.3
     - -91.5
   * - slow_hot
     - -86.4
     - -90.9
   * - slow_cold
     - -89.1
     - -92.4
   * - fast_cold
     - -89.9
     - -91.8

filter_distortion_low takes the second to ninth harmonics of a -1 dBFS tone at
20 Hz together. At the three crossings of section 8 the two rows give -83.9
(fast_hot_lowv) to -89.8 dBc and -84.4 (fast_hot_lowv) to -91.7 dB. On the
same netlist (commit 3b17730) signoff sim of the settle, noise, stab and headroom benches at the
four corners (schematic blocks, extracted array where the bench holds it) gave
a code-0 residue of 0.004 to 0.224 mV (slow_cold), noise of 10.7 to 17.1 uV
(slow_hot), pm_filter_amp of 62.9 (slow_hot) to 72.4 deg, and
filter_load_swing of 94.5 mV at slow_hot. The CI run on commit 3b17730 gave
the same figures for these rows and for the two distortion rows.

The startup bench also powers the bias down after its first start (VDD through
1 Ohm falls in 1 us and stays at 0 V for 20 us) and ramps it up again in 10 us.
Row bias_restart holds both bias currents to 95 % of their final values within
5 us after the second ramp. signoff sim of the bench on commit d94085f
(schematic) gives 0 us for bias_startup and bias_restart at the four corners
and at the three crossings of section 8, where bias_supply gives 1.06 to
3.10 % (3.10 % with slow transistors at 125 C and bcs passives).

The power row counts the supply and the references of the analog blocks. The
encoder runs in Icarus in that bench, so its power is not in the figure. The
stock flow estimates it at 15 to 22.5 uW with its default switching activity.

8. Crossings of corners
=======================

Each block's shortest bench was run outside CI (make crossings on commit
1383fac, whose circuit is that of the CI run of section 7) at slow_cold and at
three crossings that the sign-off corners leave out: fast transistors at 125 C
and 1.08 V with bcs passives, slow transistors at 125 C and 1.08 V with bcs
passives, and fast transistors at -40 C and 1.32 V with wcs passives. Two rows
missed there, with the same figures as in the first crossing run on commit
cc62a92.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Crossing
     - Limit
   * - pm_charge_amp
     - 49.4 deg
     - ss, 125 C, 1.08 V, bcs passives
     - at least 55 deg
   * - residue_code0
     - 0.480 mV
     - ff, -40 C, 1.32 V, wcs passives
     - at most 0.3 mV

With the filter's reference input behind 10 kOhm and 100 pF (section 7),
signoff sim of the settle bench at the last crossing gives a code-0 residue of
0.040 mV (schematic blocks, extracted array), so that row is met there now;
the stab bench at the three crossings still gives 49.4 deg for pm_charge_amp
at the second.

Of the stretch rows, the SUM step at the drive edge was 76.1 to 94.7 mV over
these corners (94.7 mV at slow_cold) and the step at the return edge 62.3 to
76.5 mV (76.5 mV with fast transistors at -40 C and 1.32 V).

9. Planted faults
=================

Each planted fault is a patch that signoff applies to a copy of the project.
dac_up_drive_phase, dac_missing_tap_via and rotator_swap_held were caught in
the run of section 7. bias_startup_pullup follows the start-up of commit
d94085f; it and rotator_swap_held were caught in the CI run on commit 469f3bf
(design notes, section 7), where the patched start-up gave bias_startup the
record's bound of 29 us.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - bias_startup_pullup
     - the start-up pull-up's gate on VDD instead of VSS, so the kick never
       rises
     - row bias_startup (bench startup)
   * - dac_up_drive_phase
     - every unit's up driver gated by DRV instead of DRVB, in the schematic
       and the layout alike, so LVS matches
     - row inl of the drawn array (extracted INL 1.59 to 4.37 LSB over the corners in the
       run of section 7); in a signoff sim of the model bench on a patched
       copy of commit 8ead117 the model gave 19.2 dB at typ, where the
       unpatched design gives 63.2 dB
   * - dac_missing_tap_via
     - one bottom-plate via left out of the layout
     - LVS of the drawn array
   * - rotator_swap_held
     - the encoder's parity register held, so the sub-arrays never swap
     - row logic_bench (bench rtl)

10. Plots
=========

The plots in doc/plots are drawn by `make plots` from the spec folder of the run
of section 7, and each names that run and its view.

.. list-table::
   :header-rows: 1

   * - Plot
     - Content
   * - inl_corners.png
     - static INL per code at every corner and in the 8 mismatch samples
   * - pulse_area.png
     - deviation of each code's pulse area from the straight line, both
       parities, every corner
   * - model_spectrum.png
     - the model's OUT spectrum at slow_hot with its SNDR
   * - noise_density.png
     - noise density at OUT at every corner (.noise estimate)
   * - tone_typ.png
     - the tone record at OUT, typ
   * - samos_dac_layout.png
     - the drawn array and its drivers (layout/plot.py from the GDS)

11. Open items
==============

signoff/pending lists each row that is not met, with its figure: the model's
SNDR, the pulse-area row and its harmonics, the stretch rows of the SUM steps
and of sub-array mismatch, and the two rows missed at the crossings.
