# Samos

Samos is a 4-bit oversampled capacitive DAC for a headset audio output, built at transistor level on IHP SG13G2. It converts one code from -8 to +7 every cycle of a 2 MHz clock and aims at 74 dB SNDR in 20 Hz to 20 kHz at OSR 50, from a 1.08 to 1.32 V supply over -40 to 125 C. Its split array has an up and a down sub-array of 16 cap_cmim units each. The two sub-arrays swap roles every conversion while each of the four uses (A up, A down, B up, B down) rotates through its units, which moves the mismatch between the sub-arrays to fs/2 - 2m fsig, out of the audio band.

```
 code[3:0] -> samos_rotator (SV) -hi/lo x64-> samos_dac --SUM--+--> samos_charge_amp --HELD--> samos_filter --> OUT
   clocked by LOGIC_CLK        ^              | 32 Cu + CF    |    (samos_reset across CF)      (MFB, gain -2)
                               |              +-- CF to HELD -+
 CLK -> phase generator (in samos_dac) -> PH_ZERO to samos_reset, LOGIC_CLK to the rotator
 samos_bias (beta multiplier with start-up) -> charge amp, filter
 VREFP 1.00 V, VREFM 0.50 V, VREFN 0.00 V, VCM 0.40 V from the bench
```

The table below is spec/table.md of the sign-off run `signoff run signoff/samos.toml` on this commit (2026-12-23). Every figure is from the schematic, simulated with junction areas and estimated wire loads; no block is drawn yet. The worst value over the corners of each row is given. Rows marked missed stand in signoff/pending with their reasons.

RESULTS_TABLE

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst, and the design failures met so far doc/design_notes.rst.

## Commands

`make sim` runs the whole circuit at the typical corner: the tone bench, with the encoder in Icarus through d_cosim, the modulator of the testbench and every analog block as transistors.

`make test` is what CI runs (through .ci/run): it builds the encoder images, runs the encoder's smoke test and the measurement tests, then `signoff run signoff/samos.toml` whole, and prints signoff/pending.

## Tools

The project needs these tools on PATH: ngspice 45 with d_cosim and the ihp-sg13g2 kit under $PDK_ROOT, Icarus Verilog 13, GNU make, Python 3 with NumPy and pytest (matplotlib for `make plots` only), and `signoff`, the project's sign-off. signoff judges the benches, the corners and the limits; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.
