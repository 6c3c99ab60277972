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

The table below is spec/table.md of the CI run (.ci/run, which calls `make test` and so `signoff run signoff/samos.toml`) on a clean clone of commit e68093f, 2026-12-23, which ended SIGNOFF OPEN in 41 minutes on 8 cores. Every figure is from the schematic, simulated with junction areas and estimated wire loads; no block is drawn yet. The worst value over the corners of each row is given; the tone and power rows run at typ only. Rows marked missed or not measured stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static INL over the 16 codes at the held charge-amplifier output, endpoint fit | at most 0.25 | 0.0047322 | LSB | slow_cold | 0.00071389 | 0.0047322 | met on the schematic |
| Static INL with device mismatch, 8 fixed-seed samples at the typical corner | at most 0.25 | 0.0085087 | LSB | typ sample 6 | 0.0045028 | 0.0085087 | met on the schematic |
| Charge amplifier settles within 0.1 % of a full-scale step, worse of both step directions | at most 250 | 179.13 | ns | slow_cold | 121.05 | 179.13 | met on the schematic |
| Charge amplifier phase margin with its real load, worse of the reset and drive phases | at least 55 | 67.54 | deg | slow_cold | 67.54 | 70.075 | met on the schematic |
| Filter amplifier phase margin in its multiple-feedback loop with the rated output load | at least 55 | 69.112 | deg | slow_cold | 69.112 | 70.735 | met on the schematic |
| Bias current reaches 95 % of its final value after a 10 us supply ramp ends | at most 5 | 0 | us | typ | 0 | 0 | met on the schematic |
| Bias current change across 1.08 to 1.32 V at the corner's process and temperature | at most 10 | 1.8678 | % | slow_hot | 1.1062 | 1.8678 | met on the schematic |
| Output noise of the amplifiers and filter, flicker included, 20 Hz to 20 kHz (.noise estimate) | at most 20 | 24.119 | uV | slow_hot | 15.765 | 24.119 | missed on the schematic |
| Supply power at 2 MHz with a full-scale tone, from the supply and the references | at most 650 | 485.52 | uW | typ | 485.52 | 485.52 | met on the schematic |
| Whole circuit with the rotation encoder: every code on both parities lands within 0.5 LSB | at most 0.5 | 0.01288 | LSB | fast_cold | 0.0041579 | 0.01288 | met on the schematic |
| Whole circuit: filter-output tone amplitude against its design value | at least -0.5, at most 0.5 | 0.0034015 | dB | typ | 0.0034015 | 0.0034015 | met on the schematic |
| Model SNDR in 20 Hz to 20 kHz, -1 dBFS tone at 33/65536 of fs, kit mismatch and kT/C noise | at least 74 |  | dB |  |  |  | not measured |
| Model against transistors, worst held level over the 16 codes | at most 2 |  | mV |  |  |  | not measured |
| Largest in-band tone with 1 % mismatch between the sub-arrays (model) | at most -85 |  | dBc |  |  |  | not measured (stretch) |
| Self-checking bench of the rotation encoder around the model | at most 0 |  | count |  |  |  | not measured |
| Outputs unknown after reset in the Icarus reset test | at most 0 |  | count |  |  |  | not measured |
| Worst setup or hold slack of the routed encoder at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the encoder after the stock flow | at most 0 |  | count |  |  |  | not measured |
| Bare bench modulator, -1 dBFS tone at 33/65536 of fs centred on code -0.5, SQNR in 20 Hz to 20 kHz | at least 90 | 95.732 | dB | typ | 95.732 | 95.732 | met |
| Worst deviation of the HELD - VCM pulse area from a straight line over 16 codes and both parities | at most 0.0001 | 0.0022384 | FS | slow_cold | 0.0018515 | 0.0022384 | missed on the schematic |
| Least VDS - VDSAT of the charge-amplifier and filter output devices with codes +7 and -8 held | at least 50 | 21.506 | mV | slow_hot | 21.506 | 89.144 | missed on the schematic |
| Least VDS - VDSAT of the filter output devices at the OUT extremes of codes +7 and -8 into the rated load | at least 50 | 58.304 | mV | slow_hot | 58.304 | 178.25 | met on the schematic |
| Larger of the second and third harmonics at OUT, -1 dBFS at 15.625 kHz into the rated load | at most -80 | -82.64 | dBc | slow_cold | -92.719 | -82.64 | met on the schematic |

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst, and the design failures met so far doc/design_notes.rst.

## Commands

`make sim` runs the whole circuit at the typical corner: the tone bench, with the encoder in Icarus through d_cosim, the modulator of the testbench and every analog block as transistors.

`make test` is what CI runs (through .ci/run): it builds the encoder images, runs the encoder's smoke test and the measurement tests, then `signoff run signoff/samos.toml` whole, and prints signoff/pending.

## Tools

The project needs these tools on PATH: ngspice 45 with d_cosim and the ihp-sg13g2 kit under $PDK_ROOT, Icarus Verilog 13, GNU make, Python 3 with NumPy and pytest (matplotlib for `make plots` only), and `signoff`, the project's sign-off. signoff judges the benches, the corners and the limits; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.
