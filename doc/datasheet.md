# Kitrac datasheet

Kitrac is a self-calibrating third-order opamp-RC lowpass filter in IHP SG13G2 for the receive path of an optical link. It is a leapfrog of a singly terminated 0.1 dB Chebyshev ladder with a -3 dB cutoff of 5, 10 or 20 MHz. At start-up a replica RC integrator is timed against the 40 MHz clock, and a successive-approximation search sets a five-bit trim of every filter resistor, so the cutoff holds within 5 % over process, supply from 1.08 to 1.32 V and temperature from -40 to 85 C. The bandwidth moves by constant-capacitance scaling, so the integrated output noise is the same at every setting.

## 1. Description

### 1.1 Features

- Cutoff 5, 10 or 20 MHz by a two-bit code, within 5 % after calibration at every corner and under mismatch
- Calibration in 2.93 to 2.95 us from enable, with no capacitor switched and no recalibration when the bandwidth changes
- HD3 below -50 dBc at 0.8 Vppd output, tone at a third of cutoff
- Integrated output noise below 255 uVrms at every setting and corner
- Drives 1 pF and 10 kohm per side
- Supply current below 6 mA at the 20 MHz setting, typical

### 1.2 Block diagram

The signal path and the calibration path are shown below.

```
 inp,inn ─100 Ω─[Rin]─┐            ┌─[R12]─┐           ┌─[R23]─┐
                      │ ┌─C1─┐     │       │ ┌─C2─┐    │       │ ┌─C3─┐
                      └─┤OA1 ├──┬──┘       └─┤OA2 ├─┬──┘       └─┤OA3 ├──┬── outp,outn
                        └────┘  │            └────┘ │            └────┘  │   (1 pF, 10 kΩ)
                   [Rg] [Rd]  ──┘  [R21] <──────────┘  [R32] <───────────┘
 gm_bias ─ ibias, vocm ─> OA1..OA3, replica
 replica integrator ─> comparator ─> kitrac_cal ─> trim[4:0], done, u1, u2
```

Every filter resistor is a bank of unit branches, each an rppd body with a 62 fF lead capacitor across it, an enable switch and a five-bit trim string at the virtual ground. Every opamp is a two-stage feedforward amplifier of unit transconductors with a common-mode loop on each stage. A setting enables 1, 2 or 4 units of both, so the product of transconductance and resistance is the same at every setting. A unit that is off steers its current into a dummy pair, so the opamp's input capacitance stays constant. The integrating capacitors are cap_cmim squares of 1.468, 3.197 and 3.459 pF per side, fitted on the model at tt (`make fit`). The constant-gm bias takes the same trim as the filter once done rises.

The filter's impedance is scaled by 1.4 against the first design, to bring the output noise down by the square root of 1.4: every integrating capacitor and the replica's capacitor are 1.4 times larger, the unit branch is 1.4 times wider (10.71 kohm at code 0), and every opamp unit and the bias core carry 1.4 times the current at the same current density. The fixed-load unit of OA3 keeps its size, because the 10 kohm load does not scale. In OA1, OA2 and the replica that unit is switched fully off.

Each first-stage lower load is held near 60 mV beyond saturation by its cascode, whose gate vcn comes from three fingers of a lower load in triode under a copy of the cascode at twenty times its current density. The first-stage common-mode loop has a sense tail of half the cm1 diode's current, so it can move the loads by 27 % of their current either way.

The blocks are listed in the following table.

| Block | Cell | Content |
|---|---|---|
| analog top | kitrac_core | three opamps, sixteen banks per side, capacitors, calibration path, trim and unit drivers |
| opamp | opamp_core (drawn), opamp | two stages of unit transconductors (weights 1, 1, 2), feedforward, two common-mode loops, a fixed-load output unit on in OA3 and off in OA1, OA2 and the replica |
| resistor bank | rbank, rbranch | three unit branches (weights 1, 1, 2), rppd body, enable switch, binary trim string |
| bias | gm_bias | constant-gm bias with start-up, its resistor a trimmed unit branch, vocm divider |
| replica | replica, replica_front | fully differential RC integrator, 3.5 pF and four unit branches per side, reset flop |
| comparator | comparator | dynamic latch with an output latch |
| search | kitrac_cal | SystemVerilog successive-approximation search, bandwidth decode |

## 2. Pins

The pins of kitrac_core and kitrac_cal together are listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |
| inp, inn | input | 0.6 V common mode | differential signal, 100 ohm source per side |
| outp, outn | output | vocm, 0.4 V at 1.2 V | differential output, up to 1 pF and 10 kohm per side |
| clk | input | CMOS | 40 MHz clock, running from en until done |
| en | input | CMOS | high starts the calibration; low powers the filter down and clears trim and done at once, with or without a clock. en must be held low until the supply is within its range, because the search logic has no power-on reset. |
| bw[1:0] | input | CMOS | 00 is 5 MHz, 01 is 10 MHz, 10 and 11 are 20 MHz |
| trim[4:0] | output | CMOS | trim code, binary; a higher code is more resistance |
| done | output | CMOS | high once the trim is loaded |

## 3. Operation

### 3.1 Calibration sequence

The filter runs once en is high and done has risen. The sequence from en is given in the following table, at 40 MHz.

| Phase | Clocks | Time |
|---|---|---|
| release of en, synchronised, replica powered | 3 | 75 ns |
| bias and replica settling, bias held at code 16 | 40 | 1.0 us |
| each of five trial bits: set the bit, settle, reset, ramp 8 clocks, decide | 15 | 375 ns |
| done, trim loaded into the bias, replica and comparator powered down | 118 in all | 2.93 to 2.95 us after en |

For each bit the replica integrates 0.4 V (0.36 V at 1.08 V) through four trimmed unit branches into 3.5 pF, and the comparator is strobed 200 ns after the reset release. The bit is kept when the ramp has crossed zero, because the product of resistance and capacitance is then at or below its target. The replica's branches are half a trim step short, so the search ends on the nearest code. One trim step is 1.77 % of resistance, and codes 0 to 31 span 0.75 to 1.30 of the nominal resistance.

en must rise once the supply is within its range. The bias current that reaches the replica settles to within 1 % of its value in the last trial bit within about 0.1 us of en, and the search waits 1 us for it. Every calibrating bench prints this settling time and fails when it exceeds half the wait.

en must not be tied to vdd, because the search logic then starts from arbitrary flop states and can end without done or on a wrong code.

### 3.2 Bandwidth, enable and clock

The trim is a ratio that serves every setting, so bw can change at any time after done and needs no new calibration. Code 11 selects 20 MHz. en low powers the filter and the calibration path down and clears trim and done at once, with or without a clock, and only its release is synchronised. The clock must run from en until done. A stop of the clock during a ramp leaves a wrong code, so en must then be cycled. The logic bench stops the clock for 1 us at eight points of the search and shows that a search after en is cycled ends on the nearest code.

## 4. Electrical characteristics

Every figure in this section comes from the CI run of 2026-12-24 on a clean clone of commit 870ea97 (`signoff run` of signoff/kitrac.toml and signoff/opamp.toml, both SIGNOFF PASS), unless its source says otherwise. In the transistor figures the four opamps are the drawn opamp's extraction and the other blocks are schematics with junction areas and estimated wire loads; each command bench first runs its own calibration on transistors and holds that trim code. Model figures come from the Verilog-A model with its parameters from the same run. The corners are given in the following table.

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

Minimum and maximum are taken over the three corners, and over the five fixed-seed mismatch samples a corner where the row names them. Typical is tt. The characteristics are listed in the following table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| cutoff error after calibration, 5 MHz | no mismatch | +0.47 | +0.47 | +1.49 | % | cutoff bench, extracted opamp |
| cutoff error after calibration, 10 MHz | no mismatch | -0.41 | +0.33 | +2.02 | % | cutoff bench, extracted opamp |
| cutoff error after calibration, 20 MHz | no mismatch | -2.50 | +0.25 | +3.04 | % | cutoff bench, extracted opamp |
| cutoff error after calibration, every setting | 5 samples a corner | -2.92 | | +4.35 | % | cutoff bench, extracted opamp |
| cutoff error before calibration, code 16 | no mismatch | -18.6 | -2.0 | +21.5 | % | cutoff bench, extracted opamp |
| trim code found (ideal code) | no mismatch | 5 (4.32) | 15 (14.18) | 27 (26.51) | | cutoff bench, extracted opamp |
| gain at the nominal 20 MHz cutoff after done | whole circuit | -3.52 | -3.04 | -2.49 | dB | whole bench, extracted opamp |
| passband gain, 2 MHz, 20 MHz setting | whole circuit, 100 ohm source | -0.78 | -0.55 | -0.43 | dB | whole bench, extracted opamp |
| gain spread at half cutoff over the settings | | 0.088 | 0.186 | 0.297 | dB | cutoff bench, extracted opamp |
| HD3, 5 MHz setting | 0.8 Vppd out, tone at 1.67 MHz | | -59.7 | -51.8 | dBc | hd3 bench, extracted opamp |
| HD3, 20 MHz setting | 0.8 Vppd out, tone at 6.67 MHz | | -61.0 | -55.1 | dBc | hd3 bench, extracted opamp |
| IM3, 20 MHz setting | two tones near 6.7 MHz, 0.8 Vppd out | | -69.9 | -54.3 | dBc | model bench, model |
| output noise, 5 MHz setting | 10 kHz to 10 MHz, .noise estimate | 199 | 224 | 253 | uVrms | noise bench, extracted opamp |
| output noise, 10 MHz setting | 10 kHz to 20 MHz, .noise estimate | 188 | 212 | 242 | uVrms | noise bench, extracted opamp |
| output noise, 20 MHz setting | 10 kHz to 40 MHz, .noise estimate | 180 | 206 | 237 | uVrms | noise bench, extracted opamp |
| dynamic range, 20 MHz setting | 0.8 Vppd over model noise, 10 kHz to 40 MHz | 61.7 | 63.0 | 64.3 | dB | model bench, model |
| least local margin, OA1 to OA3 and the replica | every loop and setting, angle from -1 at each crossing | 53.7 | 55.9 | 55.9 | deg | stability bench, extracted opamp |
| least phase margin of the opamp alone | every loop and setting, phase unwrapped from 1 kHz, positions of OA1 to OA3 with their banks, ideal code and ideal code + 2 | 54.5 | 56.5 | 58.6 | deg | opamp_loop, extracted |
| supply current after done, 20 MHz setting | | 3.72 | 5.19 | 6.38 | mA | whole bench, extracted opamp |
| least overdrive of a closed bank switch | after done | 0.21 | 0.35 | 0.52 | V | whole bench, extracted opamp |
| least margin beyond saturation, opamp tails | after done, 20 MHz setting, OA1 to OA3 | 52 | 154 | 279 | mV | whole bench, extracted opamp |
| least margin beyond saturation, first-stage loads and the cm1 diode | after done, 20 MHz setting, OA1 to OA3 | 51 | 56 | 63 | mV | whole bench, extracted opamp |
| least margin beyond saturation, first-stage cascodes | after done, 20 MHz setting, OA1 to OA3 | 16 | 43 | 72 | mV | whole bench, extracted opamp |
| least margin beyond saturation, second-stage loads | after done, 20 MHz setting, OA1 to OA3 | 106 | 117 | 132 | mV |
| margin beyond saturation, cm1 diode cascode | after done, 20 MHz setting, OA1 to OA3; in triode at fast_hot by design | -97 | 9 | 133 | mV | whole bench, extracted opamp |
| range of the first-stage common-mode loop | share of a unit's load current either way, loop opened at the ports | 26.7 | 26.9 | 27.1 | % | opamp_op, extracted | whole bench, extracted opamp |
| done after en | 40 MHz clock | 2.93 | 2.95 | 2.95 | us | whole bench, extracted opamp |
| replica bias settled to within 1 % | from en, no mismatch | 0.070 | 0.094 | 0.152 | us | cutoff bench's calibration deck, extracted opamp |
| bias settling | from a 1 us supply ramp | 0.95 | 0.95 | 1.00 | us | startup bench, schematic |
| model cutoff against transistor cutoff | each setting, same trim code | -0.96 | -0.36 | -0.33 | % | model bench, model and extracted opamp |

The limits of the specification are +/-5 % for the cutoff after calibration, -45 dBc for HD3, 300 uVrms for the integrated noise, 0.4 dB for the gain spread, 50 degrees for every phase margin, 8 mA for the supply current at tt, 3 us for the bias settling and +/-3 % for the model's agreement. The dynamic range (60 dB) and IM3 (-50 dBc) are stretch rows of the model. The cutoff spread between settings grows to 3.1 % at slow_cold and 1.6 % at fast_hot, because the switch resistance behind each bank's lead capacitor moves against the rppd bodies; it is listed as open in signoff/pending.

The noise bench sums the generators of each device (flicker, channel, induced gate, body and terminal resistances), because the device totals of the kit's compact models are not the sum of their generators. The opamps' and the resistors' shares of the output noise power are given in the following table. The rest is the channel noise of the bank switches.

| Setting | Opamps, tt / slow_cold / fast_hot | Resistors, tt / slow_cold / fast_hot |
|---|---|---|
| 5 MHz | 64.3 / 68.2 / 62.6 % | 34.1 / 29.1 / 36.6 % |
| 10 MHz | 60.3 / 64.6 / 58.8 % | 38.0 / 32.3 / 40.4 % |
| 20 MHz | 57.7 / 62.5 / 56.3 % | 40.5 / 34.3 / 42.9 % |

The margins beyond saturation are the least Vds - Vdsat over the last 0.6 us of the whole bench, after done in the 20 MHz setting with the output tones, and the devices are found by their connections to the opamp's ports. The tails and the first-stage loads, with the cm1 diode, keep at least 50 mV at every corner, which two rows of signoff/kitrac.toml hold. The first-stage cascodes keep 16 mV at fast_hot, where the first stage's output sits at vocm (0.44 V) and the two Vdsat take 0.34 V; this is open in signoff/pending. The cm1 diode's cascode only holds the diode's drain near the loads' drains, and at fast_hot it runs in triode by design, because the diode's gate is only about 70 mV above the loads' drains there. Over 30 mismatch samples of the opamp alone at slow_cold the least tail margin is 48 mV on average and 34 mV at worst, and the least load margin 50 and 41 mV, with every device in saturation (doc/opamp_mismatch.md).

The response at tt after calibration is shown below, with the ladder dotted.

![Response at tt](response.png)

The differential output noise density at tt is shown below.

![Output noise at tt](noise.png)

The calibration of the whole circuit at tt is shown below: the replica's differential ramp for each trial bit, the trim code and done.

![Calibration at tt](calibration.png)

The three plots are drawn by tools/plot_datasheet.py from the tt folders of the CI run.

## 5. Model

model/kitrac_filter.va is a continuous-time state-space model of the leapfrog for OpenVAF. It holds three integrators, each with an opamp of its own parameters, the sixteen banks per side as resistances R0 T(code) / units with their time constants and capacitances, and the three integrating capacitors. Each opamp's transconductance has a feedforward share kf, a pole fp1 on the main path and a pole fp3 on both, an output conductance and capacitance, an input capacitance, a feedthrough from each output to the opposite input, a cubic term (as the third-order term of a tanh, which saturates) and a white input-referred noise. Every bank carries its resistor's thermal noise. bw and trim are pins, decoded continuously around vdd/2, so one netlist serves every code.

The model's parameters are taken at each corner by the model bench from block decks of the extracted opamp, at the bias after done, the run's own trim code and the unit count of each setting. The parameters are listed in the following table.

| Parameter | Meaning | Block deck |
|---|---|---|
| gm_*, kf_*, fp1_*, fp3_* | transconductance and its poles, OA1 and OA2 (a) and OA3 with its fixed-load unit (x), at 5, 10 and 20 MHz | AC of the opamp with its outputs held |
| go_*, co_*, cin_*, cx_* | output admittance, input capacitance and feedthrough | AC of the opamp driven from its outputs |
| a3_* | cubic term, set so that the model opamp's HD3 in a lossy integrator equals the transistor opamp's | transient of both at the 20 MHz setting |
| en_* | white input noise at the cutoff | .noise of the opamp |
| r0_*, tbank_*, cvg*_*, cout*_* | unit branch resistance, bank time constant, virtual-ground and output capacitances, at 5, 10 and 20 MHz | AC of one bank at the run's code and the unit count of each setting |
| c1, c2, c3 | integrating capacitors, a side | kitrac_core |

To use the model, compile it with `make model` (build/model/kitrac_filter.osdi), load it in ngspice with `pre_osdi build/model/kitrac_filter.osdi` in the .control section, and place it as a device with its pins in the order inp, inn, outp, outn, bw1, bw0, trim4 to trim0, vdd, vss. The parameters of a corner are printed by the model bench into its run folder (model_filter.cir).

The capacitors of kitrac_core were fitted on this model with scipy (tools/fit_caps.py, `make fit`), one set for all three settings, at tt and code 15, the code that the calibration finds there. The model's response then lay 0.027 dB rms from the ladder (run of `tools/fit_caps.py --write` after the impedance scale, on the extraction before the cm1 diode's cascode was widened, which touches only a common-mode path). For an ideal opamp the fit returns the ladder's own capacitors (pytest). The model's long records are drawn by `make model-sweep` and given in the following table (model, tt, code 15, run of `make model-sweep` on 2026-12-24 on commit 870ea97, which also draws the plot below).

| Figure | 5 MHz | 10 MHz | 20 MHz |
|---|---|---|---|
| cutoff | 5.007 MHz | 9.996 MHz | 19.946 MHz |
| output noise, 10 kHz to twice the cutoff | 205 uV | 201 uV | 199 uV |
| HD3 at 0.8 Vppd, tone at a third of the cutoff | -63.8 dBc | -68.3 dBc | -70.6 dBc |
| IM3 at 0.8 Vppd, two tones near a third of the cutoff | -67.7 dBc | -69.2 dBc | -69.6 dBc |

HD3 rises by about 12 dB for each doubling of the swing up to 1 Vppd, as a cubic term does.

![Model distortion against swing](model_distortion.png)

The model leaves out the bank switches' nonlinearity, so its HD3 at 20 MHz is about 10 dB better than the transistors' and its IM3 is optimistic. Its opamp noise is white, taken at the cutoff, so at 5 MHz it reads about 9 % below the transistors' .noise (205 against 224 uV at tt), the gap being flicker noise.

## 6. Layout

The opamp core is drawn by layout/opamp_core.py with gdstk and the kit's PCells, and the search logic is placed and routed by the stock OpenROAD flow. The other blocks are schematics. The drawn parts are listed in the following table.

| Part | Size | Checks |
|---|---|---|
| opamp_core | 44,621 um2 | DRC clean in the kit's KLayout deck, LVS match, capacitance extraction (signoff/opamp.toml) |
| kitrac_cal | 115.8 um square, 163 cells | routed with no violation, KLayout deck sg13g2_maximal without density rules, no LVS (the flow's make lvs fails as installed) |

Each unit transconductor of the opamp is drawn once and placed as often as the schematic has it. The input pairs are interdigitated with dummies at both ends, every well group has its guard ring, and the common-mode loop points cm1, cm1g, cm2 and cm2g are pins, so the stability bench can open every loop of the extraction. The extraction merges the gate fingers of each device back into one instance and keeps every parasitic capacitor. It is the opamp of every filter bench (OA1 to OA3 and the replica).

![Layout of opamp_core](opamp_core.png)

signoff does not check antennas, so CI runs the kit's KLayout antenna deck (run_drc.py --antenna_only, one thread) on the drawn opamp, and the opamp has no violation of its 31 rules (`make antennas` in the CI run named in section 4). The en, u1, u2 and fix lines run on long Metal5 trunks into 0.13 um gates, so their antennas are judged when the top is drawn.
