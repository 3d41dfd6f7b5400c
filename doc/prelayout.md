# Pre-layout flag of the extracted opamp

The drawn opamp_core is simulated as its merged-finger extraction, build/pex/opamp_core.spice. `signoff extract` writes every MOS finger of Magic's netlist with the instance parameter pre_layout=0, and layout/merge_fingers.py keeps it on each of the 210 merged devices (for example `X0 xa0_nn cm1g vss vss sg13_lv_nmos ... w=8u l=1u pre_layout=0 ng=4`). The kit's subcircuits sg13_lv_nmos and sg13_lv_pmos default to pre_layout=1, which the schematics use. This note gives the flag's effect in the kit's model and on the phase margin of the drawn opamp. Neither the product nor the flow was changed for it.

## 1. Flag in the kit's model

The lv model cards (sg13g2_moslv_parm.lib, read through cornerMOSlv.lib) are included inside the device subcircuit, so the instance's pre_layout reaches their parameter expressions. With rfmode=0, as on every device of opamp_core, it moves two parameters, given in the following table.

| Parameter | Model | pre_layout=1 | pre_layout=0 |
|---|---|---|---|
| lov, gate overlap length | sg13g2_lv_nmos_psp | 29.4 nm | 20.4 nm |
| lov, gate overlap length | sg13g2_lv_pmos_psp | 25.3 nm | 16.4 nm |
| dlq, length offset of the gate charge | sg13g2_lv_nmos_psp | -13.7 nm | -33.7 nm |
| dlq, length offset of the gate charge | sg13g2_lv_pmos_psp | -95.9 nm | -125.9 nm |

The overlap length falls by 31 % (nmos) and 35 % (pmos). The outer fringe cfrw does not depend on the flag at rfmode=0. The cut is read as the share of gate capacitance that an extraction with gate fringe rules supplies. The kit's Magic extraction rules hold capacitance from poly to substrate, wells and the metals above, but none from poly to the transistor's own diffusion, so that part is not put back.

A one-device AC run at tt and 1 MHz (W 8 µm, L 1 µm, ng 4, gate driven and drain held, from a scratch deck outside the repository) gave the capacitances in the following table.

| Quantity | Bias | pre_layout=1 | pre_layout=0 | Change |
|---|---|---|---|---|
| nmos gate-drain capacitance | off, Vgs 0, Vds 0.6 V | 3.34 fF | 2.44 fF | -27 % |
| pmos gate-drain capacitance | off, Vsg 0, Vsd 0.6 V | 2.85 fF | 1.92 fF | -33 % |
| nmos gate capacitance | saturated, Vgs 0.35 V, Vds 0.6 V | 53.3 fF | 50.3 fF | -5.6 % |
| pmos gate capacitance | saturated, Vsg 0.45 V, Vsd 0.6 V | 59.3 fF | 55.5 fF | -6.5 % |

## 2. Phase margin

The locked row phase_margin of the drawn opamp (opamp_loop.pm_min_deg, at least 50 deg) was run once per corner on the extraction as written and once on a copy of it with pre_layout=1 on all 210 devices (build/prelayout/opamp_core.spice, taken in through `-D merged=`), with `signoff sim signoff/opamp.toml opamp_loop --corner C`. The deck takes the bias code from reference branches at each corner (14, 4 and 27 at tt, slow_cold and fast_hot) and loads the integrator as the filter loads the opamp's position: OA1's C1 with four banks' trim strings and 20 fF on each virtual ground, or, with the fixed-load unit on, OA3's C3 with one bank and 10 fF. It takes the least margin over every fall of the loop gain through unity, and every loop fell through unity once. These runs used that version of the deck. The deck has since placed OA1, OA2 and OA3 in their own positions with real banks at the ideal code and the ideal code + 2, and reads the margin from the phase unwrapped from 1 kHz (Design review, cases 38 and 39), so they are not rerun here. The least margin of each loop over the three settings with the fixed-load unit off and on is given in the following table, with the case that sets it and the loop's unity-gain frequency there.

| Corner | Loop | Least case | pre_layout=0 (as extracted) | pre_layout=1 | Change |
|---|---|---|---|---|---|
| tt | differential | 20 MHz, fixed-load unit on | 55.71 deg at 275 MHz | 60.62 deg at 235 MHz | +4.91 deg |
| tt | first-stage common mode | 5 MHz | 91.73 deg at 4.3 MHz | 90.20 deg at 3.4 MHz | -1.53 deg |
| tt | output common mode | 5 MHz | 64.64 deg at 40.7 MHz | 66.20 deg at 37.5 MHz | +1.56 deg |
| slow_cold | differential | 20 MHz, fixed-load unit on | 54.25 deg at 255 MHz | 59.09 deg at 219 MHz | +4.84 deg |
| slow_cold | first-stage common mode | 5 MHz | 88.40 deg at 4.0 MHz | 87.20 deg at 3.2 MHz | -1.20 deg |
| slow_cold | output common mode | 5 MHz | 67.81 deg at 36.9 MHz | 69.31 deg at 34.1 MHz | +1.50 deg |
| fast_hot | differential | 20 MHz, fixed-load unit on | 56.91 deg at 275 MHz | 62.03 deg at 234 MHz | +5.12 deg |
| fast_hot | first-stage common mode | 5 MHz | 96.51 deg at 4.3 MHz | 95.31 deg at 3.4 MHz | -1.20 deg |
| fast_hot | output common mode | 5 MHz | 61.48 deg at 41.7 MHz | 62.95 deg at 38.4 MHz | +1.47 deg |

The row's figure is the differential loop's at every corner: 55.71, 54.25 and 56.91 deg as extracted, and 60.62, 59.09 and 62.03 deg with pre_layout=1.

## 3. Meaning

The full overlap raises the differential margin by about 5 deg at every corner and lowers its crossover by 14 %; the common-mode margins move by less than 2 deg. The row is met either way, and the netlist as extracted, with pre_layout=0, is the pessimistic one. Which of the two is nearer silicon depends on how much of the removed fringe Magic's poly-to-metal rules already hold, which was not separated. The row is judged on the netlist as extracted.
