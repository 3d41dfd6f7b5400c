# Kitrac

Kitrac is a self-calibrating third-order opamp-RC lowpass filter for the receive path of an optical-link chip in IHP SG13G2. It is a leapfrog of a singly terminated 0.1 dB Chebyshev ladder with a -3 dB cutoff of 5, 10 or 20 MHz, set by a two-bit code. At start-up a replica RC integrator times its ramp against the 40 MHz clock, and a successive-approximation search in SystemVerilog sets a five-bit trim of every filter resistor. The bandwidth moves by constant-capacitance scaling: unit transconductors and unit resistor branches are switched together (1, 2 or 4 units), no capacitor ever switches, and the integrated noise is the same at every setting.

## 1. Block diagram

```
 inp,inn ─100 Ω─[Rin]─┐            ┌─[R12]─┐           ┌─[R23]─┐
                      │ ┌─C1─┐     │       │ ┌─C2─┐    │       │ ┌─C3─┐
                      └─┤OA1 ├──┬──┘       └─┤OA2 ├─┬──┘       └─┤OA3 ├──┬── outp,outn
                        └────┘  │            └────┘ │            └────┘  │   (1 pF, 10 kΩ)
                   [Rg] [Rd]  ──┘  [R21] <──────────┘  [R32] <───────────┘
 gm_bias ─ ibias, vocm ─> OA1..OA3, replica
 replica integrator ─> comparator ─> kitrac_cal (SV) ─> trim[4:0], done, u1, u2
```

Each filter resistor is a bank of unit branches (rppd body with a small lead capacitor across it, enable switch, five-bit trim string at the virtual ground). The lead capacitor cancels the delay of the trim string, so the cutoff error is the same at all three settings. u1 and u2 reach the banks and opamps through buffers in the analog top. Each opamp is a two-stage feedforward amplifier of unit transconductors with a common-mode loop on each stage; a unit that is off steers its current into a dummy pair, so the input capacitance stays constant. OA3 carries one more output unit, strapped on, for the fixed 1 pF and 10 kΩ load; in OA1, OA2 and the replica it is switched fully off. The impedance of the filter is scaled by 1.4 against the first design, for 1.4 times less noise power at 1.4 times the current. The banks Rg (2 R0 per side to ground) return OA1's virtual ground from the 0.6 V input common mode to vocm.

The opamp core is drawn by layout/opamp_core.py (44,621 µm², below) with the kit's PCells: each unit transconductor is drawn once and placed as often as the schematic has it, the input pairs are interdigitated with dummies, and every well group has its guard ring. It is DRC clean in the kit's KLayout deck and matches its schematic in LVS. All four opamps of the filter and the replica are simulated as its extraction, with the gate fingers of each device merged back into one instance and every parasitic capacitor kept.

![Layout of opamp_core](doc/opamp_core.png)

## 2. Results

Every figure below comes from the CI run of 2026-12-24 on a clean clone of commit 870ea97 (`signoff run` of signoff/kitrac.toml and signoff/opamp.toml; tt, slow_cold and fast_hot, five fixed-seed mismatch samples a corner for the cutoff rows). Both configurations end SIGNOFF PASS, with the three planted faults of kitrac.toml and the layout fault of opamp.toml caught. The opamps are the drawn opamp's extraction; the other blocks are schematics with junction areas and estimated wire loads. Each command bench first runs the calibration deck on transistors and holds the run's own trim code. Model figures come from the Verilog-A model with its parameters from the same run. The limits are the specification's, and the aims are the design's own. The figures are listed in the following table.

| Figure | Limit (aim) | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain at the nominal 20 MHz cutoff after done (function) | -4.0 to -2.2 dB | -3.04 dB | -3.52 dB | -2.49 dB |
| trim code found (ideal, from reference copies) | | 15 (14.18) | 5 (4.32) | 27 (26.51) |
| done after en | | 2.95 us | 2.95 us | 2.93 us |
| replica bias settled to 1 % after en (calibration deck) | half the 1 us wait | 0.094 us | 0.070 us | 0.152 us |
| cutoff error 5 / 10 / 20 MHz after trim | +/-5 % | +0.47 / +0.33 / +0.25 % | +0.57 / -0.41 / -2.50 % | +1.49 / +2.02 / +3.04 % |
| cutoff error under mismatch, range of 5 samples | +/-5 % | -0.11 to +2.41 % | -2.92 to +0.67 % | +1.16 to +4.35 % |
| cutoff error before trim, code 16 (reported) | | -2.0 % | -18.6 % | +21.5 % |
| gain spread at half cutoff over the settings | 0.4 dB | 0.186 dB | 0.297 dB | 0.088 dB |
| HD3 at 0.8 Vppd, fc/3, 5 / 20 MHz | -45 dBc (-50 dBc) | -59.7 / -61.0 dBc | -52.8 / -55.1 dBc | -51.8 / -60.7 dBc |
| output noise 10 kHz to 2 fc, 5 / 10 / 20 MHz (.noise estimate) | 300 uV (255 uV) | 224 / 212 / 206 uV | 199 / 188 / 180 uV | 253 / 242 / 237 uV |
| opamps' share of the output noise power, 5 / 10 / 20 MHz (noise bench, from the device generators) | | 64 / 60 / 58 % | 68 / 65 / 62 % | 63 / 59 / 56 % |
| least local margin (angle from -1 at each crossing), OA1 to OA3 and the replica, every loop and setting | 50 deg (52 deg) | 55.9 deg | 53.7 deg | 55.7 deg |
| least phase margin of the drawn opamp alone, phase unwrapped from 1 kHz, in the positions of OA1 to OA3 with their banks at the ideal code and the ideal code + 2 (opamp.toml, extracted) | 50 deg (52 deg) | 56.5 deg | 58.6 deg | 54.5 deg |
| supply current after done, 20 MHz setting | 8 mA at tt (6 mA) | 5.19 mA | 3.72 mA | 6.38 mA |
| least overdrive of a closed bank switch (whole) | | 0.35 V | 0.21 V | 0.52 V |
| least margin beyond saturation, OA1 to OA3, 20 MHz setting (whole): tails / first-stage loads and the cm1 diode | (50 mV) | 154 / 56 mV | 52 / 51 mV | 279 / 63 mV |
| least margin beyond saturation, as above: first-stage cascodes / second-stage loads / cm1 diode cascode | | 43 / 117 / 9 mV | 72 / 132 / 133 mV | 16 / 106 / -97 mV |
| range of the first-stage common-mode loop, share of a unit's load current either way (opamp_op, opamp.toml, extracted) | (25 %) | 26.9 % | 26.7 % | 27.1 % |
| bias settling from a 1 us supply ramp | 3 us | 0.95 us | 1.00 us | 0.95 us |
| model cutoff against transistors, 5 / 10 / 20 MHz | +/-3 % | -0.33 / -0.36 / -0.51 % | -0.49 / -0.75 / -0.96 % | -0.42 / -0.48 / -0.44 % |
| dynamic range, 20 MHz setting (model, stretch) | 60 dB | 63.0 dB | 64.3 dB | 61.7 dB |
| two-tone IM3 at 0.8 Vppd, 20 MHz setting (model, stretch) | -50 dBc | -69.9 dBc | -54.3 dBc | -68.8 dBc |
| logic bench failures (Icarus) | 0 | 0 | | |
| routed logic: violations, setup and hold slack, slow and fast corners | 0, 0 ns, 0 ns | 0, 4.65 ns, 0.13 ns | | |

The filter's impedance is scaled by 1.4 against the design of the CI run of fccff72, which brought the worst noise from 295.8 to 253.1 uV and the supply current at tt from 3.89 to 5.19 mA. The first-stage loads now keep at least 51 mV beyond saturation, where they were 20 mV in triode at fast_hot, and the first-stage common-mode loop moves the loads by 27 % of their current either way instead of 11 %. The first-stage cascodes keep only 16 mV at fast_hot, because o1 sits at vocm (0.44 V there) and the loads take their share of the room first; this is open in signoff/pending (first_cascodes). The cm1 diode's cascode runs in triode at fast_hot by design: it only holds the diode's drain near the loads' drains, and the diode's gate is about 70 mV above them there. The cutoff at fast_hot sample 3 ends one code low (26 against an ideal 26.30), which gives +4.35 % at 20 MHz; the cutoff's margin is open in signoff/pending.

The stability bench breaks each loop of the filter, and a loop broken at OA1 still holds the resonator of OA2 and OA3, whose phase turns by up to 87 deg between adjacent points near 0.7 times the cutoff. Its figure is therefore the local margin, the angle between the loop gain and -1 at each crossing, and the bench fails as undecided when the phase steps by more than 30 deg between adjacent points within a decade below a crossing. No loop was undecided. Each opamp's own margin is read by opamp_loop from the phase unwrapped from 1 kHz, where its loops are stable when opened, and the deck checks its method on a loop of gain 1000 with three poles at 1 MHz (-72.8 deg) in every run. The saturation margins are the least Vds - Vdsat of the extracted opamps' devices in the last 0.6 us of the whole bench, found by their connections to the cell's ports, and the tails and the first-stage loads are rows of kitrac.toml at 50 mV. The range of the first-stage common-mode loop is read at the opamp's ports with the loop opened, and is a row of opamp.toml at 25 %. The whole bench's case with en released at the start of a 1 us supply ramp ends on the settled case's trim code at every corner.

The count of all sign-off runs was 8.52e9 against the limit of 1.23e10. The CPU time of all sign-off runs was 134.7 CPU-min (cutoff 42.2, whole 32.0 with its supply-ramp case, stability 16.0, hd3 10.1, model 7.8, the faults' bench runs 7.3, noise 6.2, flow 2.5, startup 0.1, the opamp configuration 9.3 with its DRC, LVS and extraction, loads and other checks 1.1), with the 30-sample mismatch sweep of the opamp running beside it for the first 11 minutes. The kit's antenna deck found no violation on the drawn opamp. The CI wall time was 28 minutes on 8 cores. The crossings are in doc/crossings.md, the calibration under mismatch in doc/calibration_mismatch.md and the opamp under mismatch in doc/opamp_mismatch.md; the crossings and the calibration sweep were run before the impedance scale.

The datasheet (doc/datasheet.md) gives the operation, the electrical characteristics over the corners, the model and the layout. The open cases of the design are listed in signoff/pending.

## 3. Pins

The pins of the analog top kitrac_core, with the logic kitrac_cal beside it, are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential signal, 0.6 V common mode, 100 Ω source per side |
| outp, outn | output | filter output, 1 pF and 10 kΩ per side |
| clk | input | 40 MHz clock, running from en until done |
| en | input | high starts the calibration; low powers the filter down and clears trim and done at once, with or without a clock. en must be held low until the supply is within its range, because the search logic has no power-on reset. |
| bw[1:0] | input | 00 is 5 MHz, 01 is 10 MHz, 10 and 11 are 20 MHz |
| trim[4:0] | output | trim code, binary, a higher code is more resistance |
| done | output | high once the trim is loaded |

## 4. Use

Two commands do all of the set-up on a fresh machine and run the work. The main job draws and extracts the opamp, then simulates the whole filter on transistors at the typical corner, calibrating and then filtering, and prints its figures:

    make whole

The tests of the measurement code, the search and the logic are run with:

    make test

The other targets are listed in the following table. Each installs what it needs first.

| Target | Work |
|---|---|
| `make layout` | opamp_core GDS from layout/opamp_core.py, Magic's extraction and the merged-finger netlist in build/ |
| `make picture` | doc/opamp_core.png from the GDS |
| `make signoff` | the sign-off of one configuration (`CONFIG=signoff/opamp.toml` for the drawn opamp) |
| `make crossings` | the shortest bench of each block at the crossings of benches/crossings.toml, outside CI |
| `make calsweep` | 30 fixed-seed mismatch samples of the calibration deck at tt and slow_cold, outside CI |
| `make opsweep` | 30 fixed-seed mismatch samples of opamp_op and opamp_hd3 at tt and slow_cold, outside CI, tabled in build/opsweep |
| `make hd3-floor` | the hd3 bench at tt with reltol 1e-5 and at half the swing |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model/kitrac_filter.osdi (also part of `make setup`) |
| `make fit` | the capacitor fit on the model at tt and code 15, with the model's parameters from the extracted opamp; prints the .param lines of kitrac_core |
| `make model-sweep` | the model's response, noise density, HD3 and IM3 against swing at tt, as plots and a table in build/model_sweep |
| `make antennas` | the kit's KLayout antenna deck on every drawn cell, in build/antenna (also run by CI) |
| `make flow` | kitrac_cal through the stock OpenROAD flow and the kit's DRC deck, in build/flow |

## 5. Sign-off

The project needs the `signoff` tool. signoff/kitrac.toml judges the filter against the locked limits in signoff/kitrac.limits.toml, and signoff/opamp.toml judges the drawn opamp alone against signoff/opamp.limits.toml, with DRC in the kit's KLayout deck, LVS and extraction. Both limit files are copied unchanged from the project's lock, and so are the limits of the unit branch, the comparator and the bias, whose configurations come with their layouts (listed in signoff/pending). `signoff run` runs every bench that a locked row reads at the typical, slow and fast corners, with five fixed-seed mismatch samples for the cutoff rows, and plants the faults of tests/faults/ in a copy. Only SIGNOFF PASS, its last line, is signed off. CI runs both configurations and prints the count and CPU time of every bench and their sums. The count of one ngspice run is the transistors of its deck to the power 1.3 times its Newton iterations, analysis points and 300 for every load of the circuit (the start and each reset), so it is the same on every run of a commit. The bench runs of the planted faults are counted too. CI fails when a bench run is missing or its count cannot be read, and when the sum exceeds 1.23e10, the count of 180 CPU-min at 1.14e6 counts a CPU-second, the ratio measured over single bench runs at tt on this machine. The project aims at 140 CPU-min for all sign-off runs, which CI prints beside the count. signoff checks no antennas, so CI also runs the kit's KLayout antenna deck on every drawn cell (`make antennas`) and fails on a violation or on a missing or unparsed report. Open cases of the design are listed with their reasons in signoff/pending, which CI prints. Every row of the specification is met; the drawn unit branch, comparator and bias and the fifth-order version are not built yet and are listed there.

The search logic kitrac_cal goes from RTL to a routed layout through the stock OpenROAD flow of the ihp-sg13g2 platform, with a 25 ns clock. The flow repairs setup and hold at the slow and fast corners together, with 5 % early and late derates and a hold margin of 0.1 ns. The command bench `flow` runs it and then judges the routed result (6_final.odb and its GDS). Its `violations` adds the markers of the router's own checker, of the kit's KLayout deck sg13g2_maximal, of check_antennas and the nets left unrouted. Its setup and hold slack are the worst of the two corners, timed by OpenSTA on a fresh extraction with the same constraints. The kit's global density rules are not run on this block, because the fill is placed on the chip around it, and the stock `make drc` reports 15 density markers for the block without fill. The flow's own `make lvs` fails as installed and is not run, so the layout of kitrac_cal has no LVS. The bench took 2.5 CPU-min in the CI run of fccff72 on a clean clone.

The model bench compares the Verilog-A model of the filter (model/kitrac_filter.va, compiled by OpenVAF) with the transistors at the run's own trim code and corner. Its parameters come from block decks of the same run: each opamp's transconductance, poles, output admittance, input capacitance, feedthrough and input-referred noise from AC and noise runs of the extracted opamp at the bias after done and the unit count of each setting, and each setting's bank resistance, time constant and capacitances from one bank at the code and the unit count of that setting. The cubic term makes the model opamp's HD3 in a lossy integrator equal to the transistor opamp's at the 20 MHz setting. The model's noise holds every resistor's thermal noise and each opamp's white input noise, so its dynamic range is a .noise estimate.

## 6. Files

The files are described in the following table.

| Path | Content |
|---|---|
| cells/ | one SPICE file a block: opamp_core (drawn), gm_bias, rbranch, trimdrv, unitdrv, comparator, replica_front, and the levels opamp, rbank, replica, calpath and kitrac_core |
| layout/ | opamp_core.py, the gdstk script of the drawn opamp, and merge_fingers.py, which merges the extracted fingers |
| rtl/ | kitrac_cal.sv, the search logic, and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of kitrac_cal, its settings, constraints and the report of the routed result |
| benches/ | ngspice decks of the blocks and of the filter, and the crossing corners |
| model/ | kitrac_filter.va, the state-space model of the filter, and the opamp model of its block decks |
| kitrac/ | measurement code, the command benches, the model's parameters, the capacitor fit and the count gate (Python) |
| tools/ | the capacitor fit, the model sweep, the calibration and opamp sweeps and the datasheet plots |
| tests/ | pytest tests of known answers, the logic's Icarus benches and the planted faults |
| doc/ | datasheet, design review table, design failures, calibration and the opamp under mismatch, crossings, the pre-layout flag of the extraction and plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
