# Samos

Samos is a 4-bit oversampled capacitive DAC for a headset audio output, built at transistor level on IHP SG13G2. It converts one code from -8 to +7 every cycle of a 2 MHz clock and aims at 74 dB SNDR in 20 Hz to 20 kHz at OSR 50, from a 1.08 to 1.32 V supply over -40 to 125 C. Its split array has an up and a down sub-array of 16 cap_cmim units each. The two sub-arrays swap roles every conversion while each of the four uses (A up, A down, B up, B down) rotates through its units, which moves the mismatch between the sub-arrays to fs/2 - 2m fsig, out of the audio band.

```
 code[3:0] -> samos_rotator (SV) -hi/lo x64-> samos_dac --SUM--+--> samos_charge_amp --HELD--> samos_filter --> OUT
   clocked by LOGIC_CLK        ^              | 32 Cu + CF    |    (samos_reset across CF)      (MFB, gain -2)
                               |              +-- CF to HELD -+
 CLK -> samos_phase -> SEL SELB DRV DRVB to samos_dac, PH_ZERO to samos_reset, LOGIC_CLK to the rotator
 samos_bias (beta multiplier with start-up) -> charge amp, filter
 VREFP 1.00 V, VREFM 0.50 V, VREFN 0.00 V, VCM 0.45 V from the bench
```

RESULTS_TABLE

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst, and the design failures met so far doc/design_notes.rst.

## Commands

`make layout` draws the array and its drivers into build/layout/samos_dac.gds with KLayout's Python module and the kit's PCells, and `make extracted` extracts it with Magic through signoff and merges each transistor's fingers into one device (samos/fingers.py), which is the netlist that every bench simulates.

`make sim` runs the whole circuit at the typical corner: the tone bench, with the encoder in Icarus through d_cosim, the modulator of the testbench, the extracted array and every other analog block as transistors.

`make test` is what CI runs (through .ci/run): it builds the encoder images and the extracted array, runs the encoder's smoke test and the measurement tests, then `signoff run` whole on signoff/samos.toml and signoff/samos_dac.toml side by side, and prints signoff/pending.

`make crossings` runs each block's shortest bench at slow_cold and at the three crossings that the sign-off corners leave out (bench/crossings.toml); `make tone-corners` runs the tone record at the other three corners. Neither runs in CI.

## Tools

The project needs these tools on PATH: ngspice 45 with d_cosim and the ihp-sg13g2 kit under $PDK_ROOT, Icarus Verilog 13, Magic and netgen (for signoff's extraction and LVS), GNU make, Python 3 with NumPy and pytest, KLayout's Python module (in $PYTHON_EXE, or klayout from PyPI) for the layout script, matplotlib for `make plots` only, and `signoff`, the project's sign-off. signoff judges the benches, the corners and the limits; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.
