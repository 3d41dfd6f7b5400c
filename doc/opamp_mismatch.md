# Opamp under mismatch

The first stage of the opamp holds its output common mode at vocm through a loop whose sense tail carries half the cm1 diode's current, so the loop can move the lower loads by about 27 % of their current either way. A unit's tail and load mismatch uses part of that range, and what is left sets how far the first-stage common mode, the loads' headroom and the distortion move from sample to sample. The sweep below reads them on the drawn opamp alone over 30 fixed-seed mismatch samples at tt and slow_cold.

## 1. Method

Two benches are run over the samples by `make opsweep`, which calls `tools/opsweep.py --corners tt,slow_cold --samples 30 --jobs 2`:

- opamp_op holds the extracted opamp at OA1's operating point (OA1's input network, the 0.6 V input common mode through Rin, Rg to ground), biased from the constant-gm bias at the code that the calibration deck finds at the corner (15 at tt, 5 at slow_cold). It prints the least margin beyond saturation of each device group, the first-stage common mode against vocm, the differential output offset and the range of the first-stage common-mode loop.
- opamp_hd3 drives the opamp in a lossy integrator to 0.8 Vppd at a third of the cutoff, at 5 and 20 MHz and at 5 MHz with the fixed-load unit on.

Sample N is seed N in both benches. A sample is listed as railed when the first-stage common mode is more than 50 mV from vocm, a margin is below 0, or HD3 is above -45 dBc. A sample that does not run is listed and fails the sweep. The opamp is the extraction of the design in the CI run named in the README, the bias a schematic.

## 2. Results

The figures of the sweep are given in the following table (run of `make opsweep` on 2026-12-24, 30 of 30 samples at each corner, 38.4 CPU-min).

| Corner | Figure | Mean | Sigma | Worst |
|---|---|---|---|---|
| tt | least tail margin | 151.0 mV | 7.3 mV | 135.7 mV |
| tt | least first-stage load margin | 54.8 mV | 5.0 mV | 46.8 mV |
| tt | least first-stage cascode margin | 58.9 mV | 8.7 mV | 40.2 mV |
| tt | least second-stage load margin | 213.3 mV | 3.2 mV | 206.4 mV |
| tt | first-stage common mode from vocm | +2.6 mV | 10.0 mV | +21.1 mV |
| tt | differential output offset | +1.2 mV | 5.6 mV | +12.6 mV |
| tt | first-stage common-mode loop range | 27.0 % | 0.26 % | 26.5 % |
| tt | HD3, 5 / 20 MHz / 5 MHz with the fixed-load unit | -57.5 / -58.3 / -56.1 dBc | 0.19 / 0.18 / 0.21 dB | -57.2 / -57.9 / -55.8 dBc |
| slow_cold | least tail margin | 48.3 mV | 5.8 mV | 33.5 mV |
| slow_cold | least first-stage load margin | 49.8 mV | 5.4 mV | 41.2 mV |
| slow_cold | least first-stage cascode margin | 86.9 mV | 9.1 mV | 67.5 mV |
| slow_cold | least second-stage load margin | 222.2 mV | 3.3 mV | 215.1 mV |
| slow_cold | first-stage common mode from vocm | -1.8 mV | 10.2 mV | -23.8 mV |
| slow_cold | differential output offset | +1.2 mV | 5.7 mV | +12.2 mV |
| slow_cold | first-stage common-mode loop range | 26.8 % | 0.32 % | 26.2 % |
| slow_cold | HD3, 5 / 20 MHz / 5 MHz with the fixed-load unit | -57.4 / -58.2 / -55.3 dBc | 0.59 / 0.28 / 0.65 dB | -56.4 / -57.6 / -54.1 dBc |

No sample railed and no sample failed to run. The cm1 diode's cascode, which runs in triode at fast_hot by design, is not in the sweep's table. The output offset is that of OA1's position, about 3.5 times the opamp's input offset.

Before the first-stage loop was widened and the cascode bias was taken from a load copy, the same sweep on the opamp of the CI run of fccff72 (fixed 20 uA bias) gave a first-stage common mode of 37 and 43 mV sigma, with 5 and 6 of 30 samples more than 50 mV off vocm, first-stage loads in triode in 16 of 30 samples at tt, the sense tail in triode in 8 of 30 samples at slow_cold, and HD3 with the fixed-load unit up to -43.7 dBc at slow_cold. The loop range was 10.3 to 10.9 %.

Under mismatch the least tail margin at slow_cold falls below 50 mV in most samples (48.3 mV on average, 33.5 mV at worst), and so does the least first-stage load margin (49.8 and 41.2 mV), while every device stays in saturation. The margins of 50 mV that the design holds are those of the nominal corners.
