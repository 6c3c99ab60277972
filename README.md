# Samos

Samos is a 4-bit oversampled capacitive DAC for a headset audio output, built at transistor level on IHP SG13G2. It converts one code from -8 to +7 every cycle of a 2 MHz clock and aims at 74 dB SNDR in 20 Hz to 20 kHz at OSR 50, from a 1.08 to 1.32 V supply over -40 to 125 C. Its split array has an up and a down sub-array of 16 cap_cmim units each. The two sub-arrays swap roles every conversion while each of the four uses (A up, A down, B up, B down) rotates through its units, which moves the mismatch between the sub-arrays to fs/2 - 2m fsig, out of the audio band.

```
 code[3:0] -> samos_rotator (SV) -hi/lo x64-> samos_dac --SUM--+--> samos_charge_amp --HELD--> samos_filter --> OUT
   clocked by LOGIC_CLK        ^              | 32 Cu + CF    |    (samos_reset across CF)      (MFB, gain -2)
                               |              +-- CF to HELD -+
 CLK -> samos_phase -> SEL0..3 DRV0..3 DRVB0..3 to samos_dac (four unit groups, staggered),
                       PH_ZERO to samos_reset, LOGIC_CLK to the rotator
 samos_bias (beta multiplier with start-up) -> charge amp, filter
 VREFP 1.00 V, VREFM 0.50 V, VREFN 0.00 V, VCM 0.45 V from the bench
```

## Results

The CI runs on commits 469f3bf and b5c9d79 (2026-12-26, clean clone, empty HOME, 8 cores) passed (rc 0) after 77.2 and 81.7 minutes, over the 30-minute aim. signoff's verdict, the same in both with the same row figures, was SIGNOFF OPEN for samos, every miss under a row of signoff/pending (the tone record at typ again did not end within signoff's 60 minutes, so function_tone and power were not measured) and both planted faults caught, and SIGNOFF PASS for samos_dac. signoff/pending holds the figures of the run on commit 3b17730, and the design notes (section 7) those of the run on 469f3bf where they moved. The tables below are still those of commit e170872, a design before the four unit groups and the units' own mid gates.

The figures below are those of the CI run on commit e170872, 2026-12-24 (`.ci/run` on a clean clone with an empty HOME, 8 cores): it passed (rc 0) but took 39.4 minutes, over the 30-minute aim. signoff's verdict was SIGNOFF OPEN for samos (28 of 31 items passed, the planted start-up and encoder faults caught) and SIGNOFF PASS for samos_dac (zero DRC errors, an LVS match, the planted layout fault and the planted driver fault caught). The tables are signoff's own, copied from build/signoff/samos/spec/table.md and build/signoff/samos_dac/spec/table.md of that run. In every samos row that simulates the array, samos_dac is its extracted layout (Magic, capacitance only, each transistor's fingers merged into one device); the other blocks are schematic, and signoff's label 'on the schematic' says only that. The model rows come from the real-number model with parameters simulated from the same views at the same corner. The tone, power and stopped-clock rows ran at the typical corner alone, as the specification allows. Every row that misses is listed with its reason in signoff/pending; the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit: filter-output tone amplitude against its design value | at least -0.5, at most 0.5 | 0.0050909 | dB | typ | 0.0050909 | 0.0050909 | met on the schematic |
| Supply power at 2 MHz with a full-scale tone, from the supply and the references | at most 650 | 557.32 | uW | typ | 557.32 | 557.32 | met on the schematic |
| Static INL over the 16 codes at the held charge-amplifier output, endpoint fit | at most 0.25 | 0.0052713 | LSB | typ | 0.0042261 | 0.0052713 | met on the schematic |
| Static INL with device mismatch, 8 fixed-seed samples at the typical corner | at most 0.25 | 0.0080751 | LSB | typ sample 7 | 0.0042271 | 0.0080751 | met on the schematic |
| Charge amplifier settles within 0.1 % of a full-scale step, worse of both step directions | at most 250 | 213.62 | ns | slow_cold | 146.29 | 213.62 | met on the schematic |
| Charge amplifier phase margin with its real load, worse of the reset and drive phases | at least 55 | 58.616 | deg | slow_cold | 58.616 | 65.898 | met on the schematic |
| Filter amplifier phase margin in its multiple-feedback loop with the rated output load | at least 55 | 63.835 | deg | fast_cold | 63.835 | 65.993 | met on the schematic |
| Bias current reaches 95 % of its final value after a 10 us supply ramp ends | at most 5 | 0 | us | typ | 0 | 0 | met on the schematic |
| Bias current change across 1.08 to 1.32 V at the corner's process and temperature | at most 10 | 1.8678 | % | slow_hot | 1.1062 | 1.8678 | met on the schematic |
| Output noise of the amplifiers and filter, flicker included, 20 Hz to 20 kHz (.noise estimate) | at most 20 | 14.705 | uV | slow_hot | 9.0023 | 14.705 | met on the schematic |
| Whole circuit with the rotation encoder: every code on both parities lands within 0.5 LSB | at most 0.5 | 0.034326 | LSB | fast_cold | 0.0064121 | 0.034326 | met on the schematic |
| Model SNDR in 20 Hz to 20 kHz, -1 dBFS tone at 33/65536 of fs, kit mismatch and kT/C noise | at least 74 | 58.946 | dB | slow_cold | 58.946 | 65.867 | missed on the schematic |
| Model against transistors, worst held level over the 16 codes | at most 2 | 0.96913 | mV | fast_cold | 0.16983 | 0.96913 | met on the schematic |
| Largest in-band tone with 1 % mismatch between the sub-arrays (model) | at most -85 | -61.882 | dBc | slow_cold | -71.272 | -61.882 | missed on the schematic (stretch) |
| Self-checking bench of the rotation encoder around the model | at most 0 | 0 | count | typ | 0 | 0 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 | count | typ | 0 | 0 | met |
| Worst setup or hold slack of the routed encoder at the slow and fast corners, 5 % derate | at least 0 | 0.1019 | ns | typ | 0.1019 | 0.1019 | met |
| Routing violations of the encoder after the stock flow | at most 0 | 0 | count | typ | 0 | 0 | met |
| Bare bench modulator, -1 dBFS tone at 33/65536 of fs centred on code -0.5, SQNR in 20 Hz to 20 kHz | at least 90 | 95.732 | dB | typ | 95.732 | 95.732 | met |
| OUT against its rest level over the last 10 us of 50 us after CLK stops low after code -8 | at most 1 | 3.2e-06 | LSB | typ | 3.2e-06 | 3.2e-06 | met on the schematic |
| Worst deviation of the HELD - VCM pulse area from a straight line over 16 codes and both parities | at most 0.0001 | 0.0010733 | FS | slow_cold | 0.00034059 | 0.0010733 | missed on the schematic |
| Larger of the second and third harmonics that the per-code pulse areas give the bench modulator's -1 dBFS tone | at most -80 | -61.597 | dBc | slow_cold | -69.752 | -61.597 | missed on the schematic |
| Least VDS - VDSAT of the charge-amplifier and filter output devices with codes +7 and -8 held | at least 50 | 63.598 | mV | slow_hot | 63.598 | 137.5 | met on the schematic |
| Least VDS - VDSAT of the input-pair tail devices of both amplifiers with codes +7 and -8 held | at least 50 | 109.08 | mV | slow_cold | 109.08 | 386 | met on the schematic |
| Least VDS - VDSAT of the filter output devices at the OUT extremes of codes +7 and -8 into the rated load | at least 50 | 63.598 | mV | slow_hot | 63.598 | 182.44 | met on the schematic |
| Larger of the second and third harmonics at OUT, -1 dBFS at 15.625 kHz into the rated load | at most -80 | -89.64 | dBc | slow_hot | -95.914 | -89.64 | met on the schematic |
| Return phase from the mid gates closing to the reset closing, shortest over the step record | at least 90 | 95.43 | ns | fast_cold | 95.43 | 141.99 | met on the schematic |
| Time the reset stays closed before CLK rises, shortest over the step record | at least 60 | 100.48 | ns | slow_hot | 100.48 | 150.31 | met on the schematic |
| Thermal noise density of an rsil resistor alone in .noise against 4kTR | at least 0.99, at most 1.01 | 1 | ratio | typ | 1 | 1 | met |
| Thermal noise density of an rppd resistor alone in .noise against 4kTR | at least 0.99, at most 1.01 | 1 | ratio | typ | 1 | 1 | met |
| Code-0 level after code +7 against the one after code -8 | at most 0.3 | 0.26664 | mV | typ | 0.17184 | 0.26664 | met on the schematic |
| Largest bottom-plate distance from VREFM at the end of the zero phase after codes +7 and -8 | at most 0.5 | 0.00045944 | mV | slow_hot | 1.9798e-05 | 0.00045944 | met on the schematic |
| Largest SUM step at the drive edge of codes +7 and -8 | at most 70 | 94.677 | mV | slow_cold | 77.333 | 94.677 | missed on the schematic (stretch) |
| Largest SUM step at the return edge of codes +7 and -8 | at most 70 | 76.137 | mV | slow_cold | 69.316 | 76.137 | missed on the schematic (stretch) |

The drawn array, simulated from its extracted layout with the other blocks as schematic:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static INL over the 16 codes at the held charge-amplifier output, with the extracted array and drivers | at most 0.25 | 0.0052713 | LSB | typ | 0.0042261 | 0.0052713 | met |

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst, and the design failures met so far doc/design_notes.rst.

## Commands

`make layout` draws the array and its drivers into build/layout/samos_dac.gds with KLayout's Python module and the kit's PCells, and `make extracted` extracts it with Magic through signoff and merges each transistor's fingers into one device (samos/fingers.py), which is the netlist that every bench simulates.

`make sim` runs the whole circuit at the typical corner: the tone bench, with the encoder in Icarus through d_cosim, the modulator of the testbench, the extracted array and every other analog block as transistors.

`make test` is what CI runs (through .ci/run): it builds the encoder and model images and the extracted array, runs the encoder's smoke test and the measurement tests, then `signoff run` whole on signoff/samos.toml and signoff/samos_dac.toml side by side (the array's on one core, the other on the rest), and prints signoff/pending.

`make rtl` runs the encoder's self-checking testbench inside the real-number model and its reset test in Icarus. `flow/run` takes the encoder through the kit's stock OpenROAD flow on one thread into build/flow and prints its worst slack and routing violations. `python3 -m samos.model model` is the model's bench; signoff runs it at each corner, and it simulates the blocks there before it runs model/samos_model.sv. It prints the model's SNDR and its agreement with the held levels of its own chain record.

`make plots` draws the datasheet's plots in doc/plots from the last sign-off run (`make plots RUN="CI run on commit ..."` names the run on each plot).

`make crossings` runs each block's shortest bench at slow_cold and at the three crossings that the sign-off corners leave out, and the inl bench at the sf and fs process skews (bench/crossings.toml); `make tone-corners` runs the tone record at the other three corners. Neither runs in CI.

## Tools

The project needs these tools on PATH: ngspice 45 with d_cosim and the ihp-sg13g2 kit under $PDK_ROOT, Icarus Verilog 13, Magic and netgen (for signoff's extraction and LVS), Yosys and OpenROAD with the OpenROAD flow scripts in $FLOW_HOME (GNU time and PyYAML, which .ci/run installs if they are missing), GNU make, Python 3 with NumPy and pytest, KLayout's Python module (in $PYTHON_EXE, or klayout from PyPI) for the layout script, matplotlib for `make plots` only, and `signoff`, the project's sign-off. signoff judges the benches, the corners and the limits; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.
