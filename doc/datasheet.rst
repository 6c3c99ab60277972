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
       gates only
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
derives every edge from CLK, each at least 3 ns after the one before it.

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts
     - Reset
     - Selected units
   * - drive
     - CLK rises. The reset opens, then the mid gates of the selected units, then
       their drivers.
     - open
     - VREFP (positive codes) or VREFN (negative codes)
   * - return
     - CLK falls. The drivers turn off, then the mid gates close and LOGIC_CLK rises.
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
       with a ring of dummies, 32 unit drivers of series switch pairs, a 48 um
       mid NMOS per unit with a charge-cancelling dummy. Drawn: 142.1 by
       183.6 um (26090 um2)
     - about 7 uA idle, plus the switching charge
   * - samos_phase
     - phase generator (drive, select, zero-phase delay of rppd and cap_cmim,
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
       9216 um2 input pair per side and a capacitor-coupled push-pull output
     - 155 uA
   * - samos_bias
     - cascoded beta multiplier on rppd with a kick start-up, two 10 uA outputs
     - 26 uA

6. Performance
==============

The figures of the sign-off run are in README.md, with the run that made them.
The array is simulated from its extracted layout (capacitance only) and every
other block from its schematic; the noise is a .noise estimate of the static
zero phase. The drawn array is shown in plots/samos_dac_layout.png, which
layout/plot.py draws from the GDS that layout/samos_dac.py writes.

7. Open items
=============

signoff/pending lists each row that is not met and each part that is not built
yet: the pulse-area row and its harmonics, the SUM steps of the edge bench
(stretch rows), the rows missed at the crossings of corners outside the sign-off
set (the charge amplifier's zero-phase margin and the code-0 residue), the
real-number model and its rows, the encoder's self-checking bench and its flow,
the planted faults of the model and the logic, and the tone record at the
corners other than typ, which has not been run.
