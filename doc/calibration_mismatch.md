# Calibration under mismatch

The replica integrator ramps 0.4 V differential (0.36 V at 1.08 V) through four trimmed unit branches into 2.5 pF, and the comparator checks at the strobe, 200 ns after the reset release, whether the ramp has crossed zero. The search ends on the code nearest to the ideal code because the replica runs half a step fast. Mismatch moves the code through two offsets, each of which enters the crossing time once: the replica opamp's input offset, which shifts the virtual ground and so the integrating current, and the comparator's offset. The plan allows each a sigma of 1.4 mV on the 0.36 V threshold at 1.08 V, which gives 1.65 % of cutoff at three sigma together. One trim step is 0.0177 of R, so a code one step high moves the cutoff by -1.77 %.

## 1. Method

The calibration deck (benches/calibration.sp) is run alone through the command bench `calibration` of tools/calsweep.toml, which has the cells, options and corners of the sign-off configuration. Each sample is a fixed seed (sample N is seed N). The bench prints the trim code, the ideal code from the reference branches and capacitor of the same run, and their difference in steps. The sweep is run outside CI with:

    make calsweep

which calls `tools/calsweep.py --corners tt,slow_cold --samples 30 --jobs 3`. The tool runs `signoff sim` with at most three simulations at once, reads each sample's figures, and fails if any sample did not run or printed no figures. Every figure below is a schematic simulation.

## 2. Results

The code error against the ideal code of each run is given in the following table. The cutoff error is -1.77 % for each step of code error, and its three-sigma span is taken about the mean.

| Corner | Samples run | Trim codes | Mean | Sigma | Worst | Cutoff error, mean +/- 3 sigma | Worst cutoff error |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 15 (28), 14 (2) | +0.547 step | 0.284 step | +0.861 step | -2.47 to +0.54 % | -1.52 % |
| slow_cold | 30 of 30 | 3 and 4 | -0.273 step | 0.391 step | -0.819 step | -1.59 to +2.56 % | +1.45 % |

The sweep was run on 2026-12-23 with `python3 tools/calsweep.py --corners tt,slow_cold --samples 30 --jobs 3` on the circuit of this branch before any change to the replica, and took 83 minutes (245 CPU-min). Every sample ran at both corners.

Most of the spread is rounding, not offset. Without mismatch the ideal code is 14.48 at tt and 3.51 at slow_cold, so a search that ends on the nearest code already sits about half a step from the ideal. At tt 28 of 30 samples end on 15, because the decision boundary lies near 14.4 rather than 14.5, so the mean error is +0.55 step and the cutoff sits about 1 % low. Note that the ideal code comes from one reference branch at code 0, one at code 31 and a reference capacitor, which carry their own mismatch (the ideal code has a sigma of 0.10 step at tt and 0.17 step at slow_cold). The figures above are therefore the error against these reference copies and include their spread.

At both corners the mean +/- 3 sigma stays within 2.85 %, the sum of the plan's budgets for rounding (+/-1.2 %) and for the replica offsets at three sigma (1.65 %), and the worst sample moves the cutoff by 1.52 %. The sweep does not separate the two offsets. The comparator alone gave 0.99 mV sigma over 12 seeded samples, against 1.4 mV allowed.

## 3. Run time of the calibration deck

The deck's transient has a largest step of 1 ns. Without it the run took 100 ps steps throughout, 66,356 points and 6.2 CPU-min at tt in the sign-off run of 2026-12-22. The trim code, the ideal code and the ramp window with the largest step are given in the following table, from `signoff sim tools/calsweep.toml calibration --corner CORNER` without mismatch.

| Corner | Trim code | Ideal code | Window, first and last bit | CPU time |
|---|---|---|---|---|
| tt | 15 | 14.476 | 200.00 / 200.00 ns | 236 s |
| slow_cold | 3 | 3.509 | 200.04 / 200.04 ns | 249 s |
| fast_hot | 27 | 26.972 | 199.99 / 199.99 ns | 255 s |

The codes and ideal codes are those of the sign-off run without a largest step (15, 3 and 27 against 14.48, 3.51 and 26.97). The CPU times were taken with the other benches of the machine running beside the deck.

## 4. Replica swing

The replica outputs reach 0.66 V at tt and 0.73 V at slow_cold, but only in the reset transitions, when the feedback gates close onto the outputs that the ramp has left. The deck now also prints the swing inside the ramp windows and the drift of the stored threshold over the last 10 ns of each reset, which are given in the following table for tt (`signoff sim tools/calsweep.toml calibration --corner tt`, schematic). slow_cold and fast_hot have not been run with these figures yet.

| Figure | tt |
|---|---|
| output range inside the ramp windows | 0.209 to 0.594 V (vocm 0.400 V) |
| drift of the stored threshold, last 10 ns of reset | 0.016 mV |
| trim code (ideal code) | 15 (14.476) |

The stored threshold has settled to 0.004 % of the 0.4 V threshold before each release, so the excursions of the reset transitions cost no accuracy at tt.
