# Calibration under mismatch

The replica integrator ramps 0.4 V differential (0.36 V at 1.08 V) through four trimmed unit branches into 3.5 pF (2.5 pF before the impedance scale of the filter, which the sweep below ran on), and the comparator checks at the strobe, 200 ns after the reset release, whether the ramp has crossed zero. The search ends on the code nearest to the ideal code because the replica runs half a step fast. Mismatch moves the code through two offsets, each of which enters the crossing time once: the replica opamp's input offset, which shifts the virtual ground and so the integrating current, and the comparator's offset. The plan allows each a sigma of 1.4 mV on the 0.36 V threshold at 1.08 V, which gives 1.65 % of cutoff at three sigma together. One trim step is 0.0177 of R, so a code one step high moves the cutoff by -1.77 %.

## 1. Method

The calibration deck (benches/calibration.sp) is run alone through the command bench `calibration` of tools/calsweep.toml, which has the cells, options and corners of the sign-off configuration. Each sample is a fixed seed (sample N is seed N). The bench prints the trim code, the ideal code from the reference branches and capacitor of the same run, and their difference in steps. The sweep is run outside CI with:

    make calsweep

which calls `tools/calsweep.py --corners tt,slow_cold --samples 30 --jobs 3`. The tool runs `signoff sim` with at most three simulations at once, reads each sample's figures, and fails if any sample did not run or printed no figures. Every figure below is a schematic simulation.

## 2. Results

The code error against the ideal code of each run is given in the following table. The cutoff error is -1.77 % for each step of code error, and its three-sigma span is taken about the mean.

| Corner | Samples run | Trim codes | Mean | Sigma | Worst | Cutoff error, mean +/- 3 sigma | Worst cutoff error |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 15 (26), 14 (3), 16 (1) | +0.744 step | 0.342 step | +1.762 step | -3.13 to +0.50 % | -3.12 % |
| slow_cold | 30 of 30 | 5 (27), 4 (2), 6 (1) | +0.757 step | 0.308 step | +1.819 step | -2.98 to +0.30 % | -3.22 % |

The sweep was run on 2026-12-23 with `python3 tools/calsweep.py --corners tt,slow_cold --samples 30 --jobs 3` on the design of this change: the drawn opamp as its merged-finger extraction in the replica, the other blocks as schematics, and the search started 40 clocks after en. Every sample ran at both corners. The ideal code lies between 14.04 and 14.31 at tt and between 4.04 and 4.38 at slow_cold over the samples.

The search ends about three quarters of a step above the ideal code at both corners, so the replica is no longer half a step fast with the extracted opamp, and the cutoff sits about 1.3 % low on average. Note that the ideal code comes from one reference branch at code 0, one at code 31 and a reference capacitor, on a straight line between the two codes, while the trim steps differ in size; the figures above are the error against these reference copies and include their spread. The worst samples (seed 28 at both corners) end one code above the rest and move the cutoff by -3.1 and -3.2 %. This offset of the search is listed as open in signoff/pending (cutoff_margin, replica_offsets). The sweep does not separate the opamp's offset from the comparator's.

## 3. Run time of the calibration deck

The deck's transient has a largest step of 1 ns and ends 100 ns after done, which now rises 2.93 us after en. In this sweep a sample took 80 to 108 CPU-s at tt (92 on average) and 74 to 137 CPU-s at slow_cold (104 on average), with three samples running beside the other work of the machine. The ramp window was 199.92 to 200.03 ns at tt and 200.02 to 200.09 ns at slow_cold over every trial bit of every sample.

## 4. Replica swing and bias settling

The replica outputs reach 0.191 to 0.609 V at tt and 0.166 to 0.639 V at slow_cold over the search, the extremes in the reset transitions, when the feedback gates close onto the outputs that the ramp has left. Inside the ramp windows they stay at 0.224 to 0.566 V at tt and 0.210 to 0.512 V at slow_cold, and the stored threshold moves by at most 0.021 mV at tt and 0.22 mV at slow_cold in the last 10 ns of a reset, 0.06 % of the 0.36 V threshold at worst. The bias current that reaches the replica settles to within 1 % of its value in the last trial bit 0.050 to 0.095 us after en at tt and 0.055 to 0.202 us at slow_cold, against the 1 us wait before the first trial bit.
