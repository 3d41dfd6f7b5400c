# Design failures

Each entry gives what failed, its cause and the fix. All runs are schematic simulations.

## 1. Trim switches without overdrive at slow_cold

At L 0.13 um a trim switch of the resistor branch kept only 0.13 V of overdrive at slow_cold with its source near 0.36 V. The short-channel threshold and the body effect both rise there. The switches now use L 0.3 um, which gives 0.26 V of overdrive and the flattest on-resistance over the corners.

## 2. Trim steps 5 to 10 % large

The first segment lengths were taken from on-resistances measured across each switch, which was really the switch in parallel with its segment. Each segment is now longer than its weight by its switch's on-resistance at tt, set against simulated single-bit steps, so every step is 0.0177 Ru at tt.

## 3. Bias current low with a mirror ratio of 4

The beta multiplier with K = 4 gave 17.8 uA at tt, because its reference device sits near weak inversion where the current goes with n UT ln K / R. K = 5 gives 20.1 uA.

## 4. Bench loop vectors lost between operating points

ngspice opens a new plot at each `op`, so vectors that a loop kept in the control block vanished after the first point of the resistor bank bench. Counters and results are kept in shell variables and composed at the end. Names such as 5mhz were read as numbers (0.005), so vector names are written out.

## 5. Input resistor larger than the damping resistor

With the opamps working, the DC gain at tt was 1.0 dB low and the input bank showed 5.17 kohm against 4.93 kohm for the damping bank at code 14. The input bank carries 40 uA of DC current from the 0.6 V input common mode to the virtual ground, and rppd's resistance rises with the voltage across it. This is a gain error shared by all three settings, so the cutoff finder takes the gain at 100 kHz as its reference, and the whole bench compares the 20 MHz tone with a 2 MHz tone.

## 6. Opamp output common mode 33 mV low

A single narrow diode finger did not match the wide multi-finger loads of the output stage, so the common-mode mirror ratio was 40 % off. Diodes and loads are now built of identical fingers.

## 7. Opamp gain only 35 dB

The first stage had a gain of 19, set by the output conductance of its NMOS loads. Cascoded NMOS loads with a small cascode bias diode raise the opamp gain to 42 to 49 dB over the corners.

## 8. First-stage common-mode margin 32 degrees at 20 MHz

The diode node of the first-stage common-mode loop was slow with four units' load gates on it. A plain PMOS source of 40 uA into the diode shifted the first-stage level by 43 mV, and a copy device of the wrong length by 86 mV. A PMOS copy of one side of a pair, gated by vocm, adds the current with an 8 mV shift, and the margin is now at least 90 degrees.

## 9. Tail and switch headroom at slow_cold

Tails kept 0.09 V and tail switches 0.13 V of overdrive at slow_cold, because 1 um sense devices needed too much gate voltage and the bias line sat high for the NMOS pass switch. Sense devices of 0.3 um and PMOS source fingers of 5 um give 0.150 V and 0.173 V.

## 10. Opamp HD3 of -36 dBc

At a third of the cutoff the second-stage pair carries the output current and clipped at 60 uA. The output stage now runs 100 uA in the second-stage pair and 130 uA in the feedforward pair, for -57 dBc at tt with the phase margin kept at 63 degrees or more.

## 11. Opamp HD3 at fast_hot from off units (open)

At fast_hot the opamp's HD3 is -47 dBc at the 5 MHz setting against the -52 dBc budget. The output and feedforward pairs of an off unit have no tail current, so their sources and wells float and the pairs conduct between the outputs at the signal peaks. Tying those wells to vdd gave -54.8 dBc in a trial, but the wells stay on their sources as the plan asks, so the case is open.

## 12. Logic ran at twice the clock rate

The adc_bridge with in_low below in_high gives an unknown state between the thresholds, and 0 to unknown to 1 counted as two rising edges. Both thresholds are now vdd/2.

## 13. Comparator offset of 2.4 to 3 mV sigma

The threshold of the NMOS latch pair reached the input with a gain of 0.45 to 0.6, and larger latch devices made it worse. A weak 1/1 um NMOS latch and a weak tail cut that gain to 0.10, for 0.99 mV sigma over 12 seeded samples.

## 14. Replica code one step high at slow_cold

The rampn tap gate at vdd/2 had 46 kohm, so rampn did not settle back in the two-clock reset, and the search ended on 5 against an ideal of 3.5. A wide gate with its PMOS well on the tap gives 2 to 3 kohm.

## 15. Ramp window 80 to 170 ps short

The replica's reset flop was slower than the comparator strobe. Four inverters now delay the strobe. The first version put the comparator's enable latch on the delayed clock, which caught cmp_en one edge early at slow_cold (a 175 ns window and code 0); the latch now runs on the undelayed clock and the strobe is a NAND3 with the delayed one.

## 16. Unseeded mismatch samples

`set rndseed` in .spiceinit did not seed the kit's agauss, so samples did not repeat. The decks take `.option seed`, which signoff writes into each run's header.

## 17. Probe of the mismatch draws read the wrong thing

The first probe compared vocm at the end of the calibration transient with vocm at the operating point of the filter decks. They differed by 0.19 mV at every corner without mismatch, from the clock still running in the calibration deck, so every bench failed. The probe now compares the threshold shift that the kit's mismatch model drew for the first and the last transistor of the calibration path.

## 18. Phase margin over 360 degrees

The return ratio at OA1's input passes the filter's own resonances, and unwrapping its phase over a coarse sweep added a whole turn, which gave a margin of 436 degrees. The margin is now the angle between T and -1 at each crossing, with no unwrapping, and the sweep has 30 points a decade.

## 19. HD3 measured at 0.73 Vppd

The filter loses 0.75 dB in the passband (entry 5), so a 0.8 Vppd input gave 0.73 Vppd out. The HD3 bench now runs twice and sets the input from the first run's output swing.

## 20. Whole deck operating point at slow_cold with the unit drivers

With u1 and u2 buffered in the analog top, the transient operating point of the whole deck failed at slow_cold ("timestep too small" at the bias node nb of gm_bias). Without the drivers it had converged only through source stepping, after gmin stepping failed, so the drivers tipped a fragile solution rather than causing it. en is low at that operating point and the bias core is off, so the deck now gives the solver the off state of nb and pb as a nodeset, and converges. The same signature in the filter decks under mismatch is open (entry 31).

## 21. PMOS implant spacing in the opamp layout

The kit's KLayout deck found 21 pSD.b errors. Each transistor PCell draws its own p implant 0.18 um beyond its active, so PMOS devices 0.6 um apart left 0.24 um between implants against 0.31 um. One pSD shape now covers each PMOS group.

## 22. Via4 end cap at the trunks

The deck found 125 V4.c1 errors because every Metal4 stub stopped at the edge of its Metal5 trunk. The stubs now run 0.15 um past the via.

## 23. Differential wires side by side

Tracks and trunks in alphabetical order put each differential pair next to each other, with 180 fF from o1p to o1n, 192 fF from inp to inn and 192 fF from outp to outn. Each signal now runs between quiet nets, which gives 3.4, 5.2 and 12 fF.

## 24. Long gate risers

Tracks were placed apart from their pins, so gate risers ran about 10 um over the pair wells and put 14 fF from inp onto each well of every output unit. Each track now sits near its pins, which cut inp from 335 to 201 fF and o1p and o1n from about 165 to 122 fF. The wiring total fell from 3772 to 3369 fF, and the unity-gain frequency at tt (5 MHz setting) rose from 68.6 to 72.5 MHz.

## 25. Merged fingers mixed drain and source areas

Fingers drawn the other way round added their source area to the drain of the merged device. The merge now swaps them back, which moved the unity-gain frequency by 0.1 %.

## 26. Planted layout fault counted as no catch

The fault's build ran `make layout`, which also rebuilt the merged netlist, and `signoff extract` refuses a layout that does not match its schematic, so the build failed instead of LVS. The fault's build now remakes only the GDS.

## 27. signoff extract returned the project's own netlist

With `extracted` set, `signoff extract` wrote the merged netlist back instead of Magic's. The make step blanks the `merged` variable while it extracts and writes Magic's netlist to build/magic.

## 28. Replica reset loop at 32 degrees with the extracted opamp

During reset the replica opamp is a follower through its feedback gates, and the gate resistance with the opamp's input capacitance puts a pole inside that loop: 41 degrees on the schematic and 32 degrees with the extracted opamp at tt. Four times wider gates gave 48 degrees on the schematic but broke the slow_cold operating point, and 1 pF across the outputs gave 3 degrees. A 0.5 pF cap_cmim across each feedback gate now carries the loop at high frequency, for 66 degrees in reset and 55 degrees in the ramp at tt. In the ramp the bypass is parallel to the integrating capacitor and held no charge at the release, so the crossing time keeps its charge balance and the code at tt stays 15.

## 29. HD3 at slow_cold from the bank switches, not the opamps

The plan put the slow_cold HD3 loss on the opamp tails. Runs of the slow_cold hd3 deck showed the tails moving by 1 mV over the swing, and halving the tail current density (entry 30) left HD3 at -42.6 dBc. Raising only the enable gates of the always-on branches to 1.2 V gave -48.9 dBc, and only the trim gates -46.4 dBc, while OA1 or OA2 alone on a 1.2 V supply changed nothing. At 1.08 V the switches carry 4.4 to 5.9 kohm of the 20 kohm branch, and their resistance moves with the signal. The branch switches are widened.

## 30. Tail headroom against switch overdrive

Halving the opamp tail current density gave the tails 30 to 71 mV beyond saturation at slow_cold, but raised the bias line, which took the NMOS pass switch of the tail gates from 0.173 to 0.121 V of overdrive, below the plan's 0.15 V. It did not move HD3, and the filter deck's operating point at slow_cold failed with it. The opamp went back to its first sizes, and the 50 mV tail margin is listed as open.

## 31. Filter deck operating point under mismatch at slow_cold

Sample 3 at slow_cold failed at the filter deck's operating point at code 5 ("timestep too small" at gm_bias node nb), at the 10 and 20 MHz settings. Newton, dynamic and true gmin stepping and source stepping all missed it, and ngspice's own transient fallback, which starts with the supplies already on and takes 100 ns steps, stopped too. The bias starts with the same draw from a 1 us supply ramp. A nodeset of the bias nodes, reltol 1e-4 and 200 fF on the start-up node each left it failing. The filter decks now set that fallback to start as the chip does (`optran 1 1 1 10n 4u 1u`: supplies ramped in 1 us, 10 ns steps, 4 us), so a draw that defeats the DC methods takes its operating point from a start-up. Samples 1 to 3 at slow_cold then ran, and sample 3 gave +0.50, -0.63 and -2.88 % at 5, 10 and 20 MHz against +0.14, -0.95 and -3.11 % without mismatch (cutoff bench, slow_cold, three samples, extracted opamp, with the capacitors of entry 32).

## 32. Cutoff centred below the middle of the corners

The CI run of 2026-12-23 gave -1.5 % at tt at all three settings and -4.6 to +1.6 % over the corners, so sample 2 at slow_cold reached -5.31 % at 20 MHz. The calibration ends on code 15 at tt for an ideal code of 14.26, and the capacitors had been fitted at code 14. All three capacitors were scaled by 0.985, which moves every cutoff up by 1.5 %. Sample 2 at slow_cold then gave -3.76 % (cutoff bench, slow_cold, three samples, extracted opamp).

## 33. Search logic unknown when en starts low without an edge

In Icarus, with en held low from time zero, every register and output of kitrac_cal stayed unknown and the search never started, even with the clock running. The clear is written on the falling edge of en, as the flops' asynchronous clear, so the RTL needs an edge where the gates act on the level. The reset test drives en from unknown to low at 1 ns, and the RTL is unchanged.

## 34. Reset test sampled rst one delta early

rst is assigned from a register, so it settles one delta after the other outputs, and a check on the same event saw a mixed state. The monitor of the reset test now checks 10 ps after each event.

## 35. Model 1.8 % high with the open-loop input admittance

The model took the opamp's input capacitance open loop, which held the feedforward pairs' gate-drain capacitance multiplied by the open-loop gain, and it had no feedthrough. The block deck now also drives the output with the inputs held, which gives 62 fF from each output to the opposite input. The model carries it beside the integrating capacitor, and the transconductance, input and output capacitance leave it out. The agreement at tt went from +1.8 to -0.5 % (model bench at tt).

## 36. Model -3.06 % at fast_hot, 20 MHz, without the banks' phase

The model first took each bank as a plain resistor. The lead capacitor over-compensates the trim string at fast_hot and leaves a delay at slow_cold, so the transistor cutoff moved where the model's did not. The bank deck now gives each bank's time constant from its transfer admittance (+29 ps at tt, +268 ps at slow_cold, -118 ps at fast_hot), and the agreement at fast_hot, 20 MHz, went to -0.45 % (model bench at fast_hot).

## 37. Two-tone transient of the model ran away at slow_cold

The fitted cubic term (2.2e5 /V^2) folded the model opamp's transconductance over at 1.2 mV of input, and the two-tone run stopped with "timestep too small". The cubic term is now the third-order term of a tanh, which saturates instead.

## 38. Negative bank capacitor stopped the model's transient at fast_hot

A negative time constant was modelled as a negative capacitor across the bank, and the transient stopped at 1.2 ns on node o1n. Each bank is now two halves with the capacitance at its middle, which keeps the model passive.

## 39. Bank fault caught only through the model's own error

The model took the 5 MHz bank's resistance and capacitances at every setting, while the 20 MHz bank holds 4.7 % more string capacitance and 59 % more body capacitance. The planted fault that enables a weight-2 branch from u1 failed model_cutoff_10mhz only because the model could not see the 10 MHz bank. The model now reads each setting's own bank, and the agreement at tt went from -0.49 / -0.65 % to -0.45 / -0.54 % at 10 / 20 MHz (model bench at tt). With the fault, the model's 10 MHz cutoff moves with the transistors' (+56.7 % against +57.2 %, model and cutoff benches at tt), so the fault now names cutoff_10mhz.

## 40. Opamp alone below 50 degrees with OA1's load on OA3's position

With each virtual ground of opamp_loop loaded by the trim strings of four banks at the corner's own code and 20 fF of wire, in every case and with a 2.4 pF integrating capacitor, the drawn opamp's least margin was 48.4 deg at slow_cold and 48.5 deg at the crossing fast_high_rc, against 50.05 deg at tt and 51.3 deg at fast_hot (signoff sim of opamp_loop, extracted opamp). The worst loop was the differential one at 20 MHz with the fixed-load unit on. At code 4 one bank puts 785 to 830 fF on its b end at slow_cold, so the virtual ground carried 3.2 to 3.3 pF and the crossover fell from 235 to 171 MHz, where the loop's phase is 5 deg lower. That case does not occur in the filter: only OA3 has the fixed-load unit, and its virtual ground carries one bank and 10 fF with C3 as its capacitor. The deck then loaded each case as the filter loads the opamp's position, OA1's C1 with four banks and 20 fF, or OA3's C3 with one bank and 10 fF with the fixed-load unit on. The least margin is then 55.7, 54.3 and 56.9 deg at tt, slow_cold and fast_hot, still set by OA3's position at 20 MHz, and OA1's position gives 63.5 deg or more (signoff sim of opamp_loop, extracted opamp). The filter's own stability bench gives 57.9 deg for OA3 and 68.6 deg or more for OA1 at tt.

## 41. Dead 20 MHz response after a transient operating point

The AC and noise decks were changed to switch settings by altering the unit-enable sources instead of alterparam and a reset, which saves the 4.5 CPU-s that each reset spends loading the circuit again. In the CI run of 653a380 the cutoff bench failed at slow_cold sample 3: the 10 MHz operating point missed Newton, gmin and source stepping and came from ngspice's transient operating point, and the 20 MHz sweep after it gave -240 dB, so no cutoff was found. ngspice keeps the source ramp of the transient operating point in the analyses that follow it without a reset. The bench now runs such a deck again with a reset at each setting whenever its log shows a transient operating point, which only the mismatch samples that need one pay for.

## 42. Loop margin read from the wrapped phase

opamp_loop and the stability bench took the margin as the angle between T and -1 at each fall through unity, so a phase of -180-e read as +e. The deck's own method gave 72.8 deg on a loop of gain 1000 with three poles at 1 MHz, whose phase at crossing is -252.8 deg. In opamp_loop, where each loop is stable when opened, the margin is now 180 deg plus the phase summed step by step from 1 kHz, and the deck checks itself on that loop at every run (-72.77 deg). The filter's loops broken at OA1 still hold the resonator of OA2 and OA3, whose phase turns by up to 87 deg between adjacent points, so the stability bench keeps the angle from -1 as the local margin and fails as undecided when the phase steps by more than 30 deg within a decade below a crossing.

## 43. Count gate passed with one fault's runs missing

The gate asked for at least one bench run anywhere under the faults' folder, so with only the bias fault's startup runs present the bank fault's cutoff reruns went uncounted. Each fault that fails spec:ROW must now leave runs of ROW's bench under its own folder, read from the configuration.

## 44. Transient operating point unnoticed in the stability deck

Only the decks that switch settings at the enable sources were run again with resets after a transient operating point (section 41), while the stability deck runs one operating point and then nine AC analyses a load. Every deck whose log shows a transient operating point and that runs more than one analysis on one load now runs again with a reset before each analysis. A reset drops the alter, save and option commands given since the last load, so they are repeated after each added reset, and a deck where a reset cannot be placed fails.

## 45. Search on an unsettled bias with en tied to a slow supply ramp

With en tied to the supply, the bias settles only as the supply arrives, and the first trial ramp starts 1.20 us after the start of the ramp. At tt the bias had not settled to within 1 % by then for a ramp of 1.20 us, and a 1.22 us ramp ended on code 16 instead of 15; at slow_cold the case failed at 1.18 us (calibration_ramp bench, extracted opamp). The wait is not lengthened for this. en may be tied to the supply for ramps up to 1.17 us, and must otherwise follow the supply, which the pin table states. The whole bench runs the tied case with a 1 us ramp at every corner. The tie is now withdrawn, because the search logic has no power-on reset, so en tied to vdd starts it from arbitrary flop states that can end without done or on a wrong code; en must be held low until the supply is within its range.

## 46. Noise shares from the device totals of the OSDI models

The per-device noise totals that ngspice prints for the PSP transistors and rppd resistors add up, squared, to 6.3 to 7.3 times the output noise, because the OSDI models do not give their total as the sum of their generators. The noise bench now sums the generators of each device (flicker, channel, induced gate, body and terminal resistances) and fails when their sum misses ngspice's total by more than one part in a million.

## 47. Cascode bias copied at the cascode's own current density

The first vcn for the scaled opamp came from a copy of the cascode at its own current density, diode-connected, over a narrower copy of a lower load with its gate on vcn, so that the copy ran in triode at the load's Vdsat plus a margin. Its drain voltage goes with I/beta of a device in triode, which rises from slow_cold to fast_hot much faster than the loads' Vdsat. The loads kept 46, 66 and 90 mV beyond saturation at slow_cold, tt and fast_hot, and the first-stage cascodes only 6 mV at fast_hot, where o1 sits at 0.44 V and the two Vdsat already take 0.34 V (design deck of the opamp in its filter positions, schematic, before the scale). A denser cascode copy adds its own overdrive, which moves the other way over the corners. At twenty times the cascode's density over three fingers of a lower load, the loads keep 57, 53 and 65 mV at tt, slow_cold and fast_hot, and the cascodes 65, 93 and 35 mV (opamp_op on the extraction, at the calibration deck's code of each corner).

## 48. First-stage common-mode diode without its cascode

With the cm1 diode connected straight to cm1, it runs at Vds = Vgs (0.37 V at tt, 0.43 V at slow_cold), while the loads that copy it sit at 0.17 to 0.22 V, close enough to Vdsat that they carry less current at the same gate voltage. The diode then had to carry 9 % more than the loads' copy at tt and 19 % more at slow_cold, which used most of the loop's range, and the first-stage common mode rose up to 100 mV above vocm at slow_cold (design deck, schematic). The diode keeps its cascode on vcn, which holds its drain at the loads' drains. At fast_hot the diode's gate is only about 70 mV above the loads' drains, so the cascode runs in triode there; it is 126 um wide so that its drop leaves the diode 59 mV beyond saturation (opamp_op on the extraction). The benches print it as a group of its own.

## 49. Start-up kick too small for the scaled bias

With the bias core 1.4 times wider and its start-up devices left as they were, the replica's bias took 0.159 us instead of 0.074 us to settle to within 1 % after en at tt (calibration deck, extracted opamp), because the same kick charges 1.4 times the capacitance. xsup and xsui now scale with the core, and the bias settles in 0.094 us.

## 50. Search logic not found from a clone under a path with capitals

CI on a fresh clone in a folder made by mktemp (/work/ci-YL0z) failed every calibrating bench: ngspice turns a netlist's strings to lower case, so the d_cosim model looked for /work/ci-yl0z/build/cosim/kitrac_cal_cosim.vvp and Icarus found no image. The bench runner now links the project's root into each run folder under the name root, where ngspice runs, and the decks reach the image through that link. The calibration deck at tt in a run folder with capitals gives code 15 and ideal code 14.184, as in CI.
