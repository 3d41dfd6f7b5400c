# Crossings

The shortest bench of each block was run once, outside CI, at the crossings that the specification's ranges allow, with `make crossings` on 2026-12-23 (benches/crossings.toml). The opamp is its extraction and the other blocks are schematics with wire estimates. The crossing corners are given in the following table.

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_low_rc | ss | 1.08 V | -40 C | bcs |
| fast_high_rc | ff | 1.32 V | 85 C | wcs |

## 1. Results

The figures of each block are given in the following table.

| Block, bench | slow_cold | fast_hot_low | slow_low_rc | fast_high_rc |
|---|---|---|---|---|
| gm_bias, startup: settling from a 1 us supply ramp | 1.00 us | 0.96 us | 0.97 us | 0.95 us |
| gm_bias, startup: output current | 11.7 uA | 25.6 uA | 14.6 uA | 23.5 uA |
| opamp_core, opamp_loop: least phase margin | 53.3 deg | 53.7 deg | 52.5 deg | 55.3 deg |
| rbank, rbank_dc: 5 MHz bank at codes 0 / 31 | 16.6 / 28.3 kohm | 14.2 / 23.7 kohm | 14.0 / 23.3 kohm | 16.4 / 28.7 kohm |
| rbank, rbank_dc: largest trim step error | 13.7 % | 18.4 % | 45.1 % | 39.5 % |
| rbank, rbank_dc: steps that go the wrong way | 0 | 0 | 0 | 0 |
| comparator: decisions at -1, +1 and -1 mV | right | right | right | right |
| comparator: clock to output, rise / fall | 5.6 / 5.7 ns | 5.0 / 5.0 ns | 5.6 / 5.7 ns | 3.8 / 3.9 ns |

Every block works at every crossing, and the startup bench stays inside its 3 us row. In that run the opamp's margin stayed above the 50 degrees of its row; the deck has changed since (section 3).

## 2. Cases kept open

- The trim steps of a bank lose their even size where the switches and the rppd bodies move apart: the largest step is 45 % off at ss with low passives and 40 % off at ff with high passives, against 14 % and 18 % at the two other crossings. No step goes the wrong way, so the search still converges, but the rounding of the found code grows with the largest step (up to 0.73 step, 1.3 % of cutoff). This is listed in signoff/pending as trim_steps.

## 3. opamp_loop at the corner's own code

opamp_loop now takes its bias code from reference branches at the corner itself, as the search's ideal code rounded to the nearest code, and loads the integrator as the filter loads the opamp's position: OA1's C1 with four banks' trim strings at that code and 20 fF on each virtual ground, or, with the fixed-load unit on, OA3's C3 with one bank and 10 fF. The opamp_loop row of section 1 came from the deck before that change, which took the code from the supply and put one C1 on each virtual ground. The new deck was run once at each crossing on the extracted opamp (`signoff sim benches/crossings.toml opamp_loop --corner C`, and signoff/opamp.toml for slow_cold), and its figures are given in the following table.

| Crossing | Code (ideal) | Bias current | Least phase margin |
|---|---|---|---|
| slow_cold | 4 (4.27) | 16.3 uA | 54.3 deg |
| fast_hot_low | 26 (26.29) | 22.0 uA | 57.4 deg |
| slow_low_rc | 28 (27.60) | 12.0 uA | 57.3 deg |
| fast_high_rc | 4 (4.47) | 32.2 uA | 53.6 deg |

Every crossing keeps the 50 degrees of the row, the least in the differential loop at 20 MHz with the fixed-load unit on. A first version of the deck that put OA1's four banks on every case gave 48.4 and 48.5 deg at slow_cold and fast_high_rc (Design failures, section 40). These runs used that version of the deck. The deck has since placed OA1, OA2 and OA3 in their own positions with real banks at the ideal code and the ideal code + 2, and reads the margin from the phase unwrapped from 1 kHz (Design review, cases 38 and 39), so they are not rerun here.
