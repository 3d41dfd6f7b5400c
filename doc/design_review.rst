.. ---------------------------------------------------------------------------
.. design_review.rst    failing cases of the plan and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was read against the specification for failing cases before any
circuit was designed, a second reading added cases 11 to 13, and a review of
the first circuit added cases 14 to 21. A review of the corners, the drawn
opamp and the model added cases 22 to 32, and a review of the plan that
answers them added cases 33 to 37. A review of the benches added cases 38
to 43, and a review of the orders that follow them added cases 44 to 48. A
reading of the search logic's reset added case 49.
Each case was recomputed when it was found. The table below gives each failing case, its severity, the fix or the
reason for none, and the test or run that covers it with its present result.
Results up to case 13 are schematic simulations; from case 14 on, each result
says whether the opamp was extracted. "sign-off run" is ``signoff run
signoff/kitrac.toml`` of 2026-12-22 (tt, slow_cold and fast_hot, five mismatch
samples for the cutoff rows), and "whole at tt" is ``signoff sim
signoff/kitrac.toml whole --corner tt`` of the same day.

.. list-table::
   :header-rows: 1
   :widths: 3 22 6 24 20 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - The ladder elements were divided by 1.389 instead of multiplied, so the
       20 MHz setting would cut off at 38.6 MHz, out of trim range.
     - high
     - C1 0.7164, L2 1.5090, C3 1.5133, with the reference built from the
       Chebyshev poles.
     - tests/test_ladder.py; cutoff bench
     - The reference is -3.010 dB at 1 rad/s with 0.100 dB ripple (pytest).
       Cutoff errors at tt are in section 2.
   * - 2
     - Keeping a bit whenever the ramp crosses rounds down, by 0 to +1 step
       (up to 2.4 %).
     - medium
     - The replica runs half a step fast: each of its eight branches is 177
       ohm, half a trim step, short (rbranch lead=1).
     - tests/test_search.py over a spread of 0.77 to 1.33; cal_ideal_code
       against trim_code in the cutoff bench
     - Largest model error 0.50 step (pytest). On transistors see section 2.
   * - 3
     - rst through the d_cosim bridges shortened the 200 ns ramp window by
       2.5 ns (+1.25 %).
     - medium
     - A transistor flop releases the reset on a clk edge, the comparator is
       strobed eight periods later on the same clock, and bridge delays are
       set explicitly.
     - cutoff bench, cal_window_ns and cal_window_last_ns
     - See section 2.
   * - 4
     - A 0.6 V threshold precharged to minus itself put a replica output at
       0.09 V at slow_cold, with its load in triode.
     - medium
     - Input and threshold both 0.4 V differential from one divider,
       transmission-gate reset, four branches per side for 200 ns.
     - cutoff bench, cal_rep_min_v and cal_rep_max_v
     - Ramp nodes stay inside 0.2 V of vocm. With the extracted opamp and
       the reset bypass the opamp outputs reach 0.61, 0.62 and 0.68 V at tt,
       slow_cold and fast_hot, but inside the ramp windows they stay at 0.23
       to 0.56, 0.22 to 0.50 and 0.26 to 0.61 V, and the stored threshold
       moves by at most 0.018, 0.24 and 0.006 mV in the last 10 ns of a reset
       (cutoff bench of the CI run of 2026-12-23, every sample), 0.07 % of
       the 0.36 V threshold at worst. The excursions cost no accuracy.
   * - 5
     - The 0.6 V input pulls OA1's virtual ground to 0.47 V, which leaves OA1's
       tail 0.06 V at slow_cold.
     - medium
     - Two banks in series (2 R0) from each OA1 virtual ground to ground.
     - operating point of the filter; opamp_loop (tail_vds_min,
       switch_od_min)
     - OA1's virtual ground sits at 0.396 V at tt against vocm 0.398 V.
       opamp_loop: smallest tail 0.150 V and smallest switch overdrive 0.173 V
       at slow_cold. The whole bench does not print them yet.
   * - 6
     - With the enable switch at the virtual ground only enabled trim strings
       loaded it, a cutoff spread of 2.6 % between settings.
     - medium
     - Branch order body, enable switch, trim string at the virtual ground.
     - cutoff bench at each setting; stability bench at each setting
     - See section 2. The strings add 125 fF a branch, 2.0 pF on OA1's virtual
       ground against the one-C1 allowance (open, listed).
   * - 7
     - OA3's fixed 1 pF and 10 kohm load breaks the scaling, and HD3 at 5 MHz
       could be 15 dB worse.
     - medium
     - A fixed-load output unit in the opamp, strapped on in OA3.
     - hd3 bench at 5 and 20 MHz; opamp_hd3 with fix
     - See section 2.
   * - 8
     - A +/-0.5 dB window at half cutoff passed any trim code and a reversed
       trim bus.
     - medium
     - The function rows take a tone at the nominal 20 MHz cutoff after done,
       and the whole bench fails when the banks' trim lines differ from
       trim[4:0].
     - whole bench
     - cutoff_gain_db -3.14 dB at tt with trim 15 and equal bank lines (whole
       at tt). The planted fault that reverses the bus is not written yet.
   * - 9
     - The search could start on an unsettled bias, and a stopped clock could
       leave a wrong code with done high.
     - medium
     - A 120-clock wait (40 clocks since case 35), the bias resistor held at
       code 16 until load, and en cycled after a stop.
     - startup bench; tests/logic/en_cycle_tb.sv; logic bench
     - settle_us 0.96 at tt (startup bench). The logic bench stops the clock
       for 1 us at eight points of the search, two of them inside a ramp
       (code 16 or 6 where 5 is nearest), and the search after en is cycled
       ends on the nearest code (failures 0).
   * - 10
     - About 780 transistors at 27 us each made CI overrun 30 minutes.
     - medium
     - Only whole and the calibration deck carry the clock; the calibration
       path is the first instance of every deck.
     - every command bench prints cpu_s
     - The calibration deck takes about 6 CPU-min and whole 14 CPU-min at tt,
       against 1.5 and 10 planned. CI wall time is in the README.
   * - 11
     - Cycling en with the clock stopped neither cleared done nor started a
       new search.
     - medium
     - en low clears all of kitrac_cal at once, and only the release of en is
       synchronised.
     - tests/logic/en_cycle_tb.sv, run by pytest in Icarus; logic bench
     - Passes: done and trim clear with the clock stopped, and a fresh search
       ends on the same code. The logic bench repeats this at eight points of
       the search and after done (failures 0).
   * - 12
     - OA3 needs an extra output unit, but one drawn opamp must serve all
       three.
     - medium
     - The fixed-load unit is inside the single opamp cell, enabled by the
       strap pin fix (vdd in OA3, vss in OA1, OA2 and the replica).
     - opamp_loop and opamp_hd3 with fix; stability bench on OA3
     - The opamp cell has the pin from the start; see section 2.
   * - 13
     - The replica opamp's offset entered the crossing time twice, so three
       sigma of the timing was 2.3 %, not 1.4 %, and more at 1.08 V.
     - medium
     - The replica front end stores the opamp offset on the capacitors during
       reset and senses the capacitor plates, so the offset enters once,
       through the integrating current. The comparator offset stays.
     - cutoff mismatch rows, five samples a corner
     - See section 2. Five samples cannot reach the three-sigma tail, and the
       offset limits are not yet rescaled for the 0.36 V threshold at 1.08 V
       (open, listed).

   * - 14
     - HD3 at slow_cold is lost at the filter level: -41.0 and -41.5 dBc at
       1.08 V and -40 C against -45 dBc, with OA1's and OA2's outputs the most
       distorted.
     - high
     - Runs at slow_cold, 5 MHz setting, code 3, found the bank switches as the
       source: raising only the enable gates of the always-on branches to
       1.2 V gave -48.9 dBc and only the trim gates -46.4 dBc, while OA1 or
       OA2 alone on 1.2 V changed nothing and the tails moved by 1 mV over
       the swing. The enable and trim switches of every branch are widened.
     - hd3 bench at every corner; the whole bench for the tails
     - At slow_cold with the extracted opamp: -51.4 and -55.0 dBc at 0.80 Vppd
       (hd3 bench at slow_cold of this change, before the capacitor scale).
       The tails keep 4.8 and 11.1 mV beyond saturation there, and the
       50 mV aim is open (listed).
   * - 15
     - A layout key alone left the benches on the schematic, since a listed
       opamp brought the schematic opamp_core with it.
     - high
     - opamp_core is the listed leaf with its layout and merged-finger
       extraction, the wrapper opamp is a level that every deck includes, and
       every command bench fails unless its netlist holds opamp_core flat.
       The capacitor fit reads the same extraction.
     - tests/test_measure.py (require_flat); every command bench
     - The noise, stability and whole benches of this change ran on the
       extraction ("Schematic of gm_bias, rbranch, trimdrv, unitdrv,
       comparator and replica_front" in their logs, no opamp).
   * - 16
     - The drawn opamp's own row could not be measured on a flat extraction:
       opamp_loop probed inner nodes by name and took an ideal 20 uA bias.
     - high
     - opamp_loop probes ports only, takes its bias from gm_bias at the trim
       code of its corner and prints pm_min_deg over every setting with the
       fixed-load unit off and on. Inner probes moved to a schematic deck,
       which the whole bench's saturation margins on the extraction have
       since replaced (case 25).
     - signoff/opamp.toml, phase_margin row
     - Met on the extraction: 53.4 degrees at tt (opamp_loop), and 52.5 to
       55.3 degrees at the crossings (doc/crossings.md).
   * - 17
     - The sign-off took 287 CPU-min, so a two-core machine would overrun CI's
       two hours.
     - high
     - The calibration deck has a 1 ns largest step and saves only what it
       reads, mismatch samples of the cutoff bench skip the untrimmed run,
       the extraction merges fingers, and CI prints the CPU of every bench
       and their sum against 180 CPU-min.
     - kitrac/cpu.py in CI; calibration deck at each corner
     - The calibration deck takes 236 to 255 CPU-s instead of 6.2 CPU-min,
       with the same codes, ideal codes and window at the three corners
       (doc/calibration_mismatch.md). The CI run of 2026-12-23 took
       211.3 CPU-min, 19 of them in a failing slow_cold sample (case 21).
       The deck now ends 100 ns after done (192 instead of 205 CPU-s at tt,
       same code and figures). XSPICE had cut trtol from 7 to 1 in the two
       decks with A devices; back at 7 the calibration deck takes 122, 104
       and 151 CPU-s at tt, slow_cold and fast_hot with the same codes and
       ideal codes and windows within 0.06 ns, and the whole bench 593
       instead of 977 CPU-s at tt. The hd3 bench sets its input from the AC
       gain at the tone (311 instead of 368 CPU-s at tt) and the whole bench
       takes a 0.6 us window. The CI run of 2026-12-23 with the model, logic and
       flow benches took 162.5 CPU-min, and CI now fails above 180.
   * - 18
     - The replica's reset loop, a follower through its feedback gates, had
       41 degrees on the schematic and 32 degrees with the extracted opamp.
     - medium
     - A 0.5 pF bypass capacitor across each feedback gate. In the ramp it is
       parallel to the integrating capacitor, so it adds no charge at the
       crossing; the units that ramp are unchanged.
     - stability bench, which now opens both replica phases
     - Reset and ramp loops 66.3 and 54.9 degrees at tt, 70.6 and 52.6 at
       slow_cold, 60.9 and 57.1 at fast_hot (stability bench, extracted
       opamp, before the branch change); the code at tt stays 15.
   * - 19
     - The cutoff spread between settings was 3.2 % against 0.5 % budgeted.
     - medium
     - Integrator phase at unity gain, from AC runs at tt: ideal resistors
       give 0.66 degrees of excess lag at every setting, real branches 1.05,
       1.29 and 1.83 degrees, a fixed delay of about 220 ps from the trim
       string's switch capacitance behind the segments. A cap_cmim across
       each branch body cancels it.
     - cutoff bench at each corner
     - Cutoff errors at tt -3.30, -3.31 and -3.30 % at 5, 10 and 20 MHz
       (cutoff bench, extracted opamp), a spread of 0.01 %. The capacitors
       were then scaled by 0.9825 and by 0.985 to centre the cutoff over the
       corners. The spread returns at slow_cold (3.25 %) and fast_hot
       (1.9 %), where the switches move against the rppd bodies (listed).
   * - 20
     - u1 and u2 reached the enable switches of all sixteen banks straight from
       the logic's output bridge.
     - medium
     - unitdrv buffers both lines in the analog top.
     - whole bench, switch_od_min_v
     - The least overdrive of a closed bank switch is 0.172 V at slow_cold,
       where the function row gives -2.49 dB (whole bench, extracted opamp,
       before the branch change).
   * - 21
     - Mismatch samples at slow_cold failed at the filter deck's operating
       point (gm_bias node nb).
     - medium
     - The bias starts with the same draws from a supply ramp, so the fault
       was in finding the DC solution. A nodeset on the bias nodes, reltol
       1e-4 and 200 fF on the start-up node did not help. The filter decks
       now take such an operating point from ngspice's transient fallback
       with a 1 us supply ramp, as the chip starts.
     - cutoff mismatch rows
     - Every sample at every corner ran in the CI run of 2026-12-23; the
       cutoff errors under mismatch lie within -3.04 and +3.22 % (cutoff
       bench, extracted opamp).

   * - 22
     - Output noise has no margin: 295.8 uV at fast_hot, 5 MHz setting,
       against 300 uV, and the 10 MHz setting is never run. The opamps give
       62 % of the noise power and the rppd bodies 37 %, most of the opamps'
       share from the input pairs and lower loads of the one unit that runs
       at 5 MHz.
     - high
     - The filter's impedance is scaled by 1.4: every integrating capacitor
       and the replica's capacitor 1.4 times larger, the unit branch 1.4
       times wider, every opamp unit and the bias core at 1.4 times the
       current and the same density, the fixed-load unit unchanged and
       switched fully off in OA1, OA2 and the replica. The first-stage
       unit's own noise was not the lever: its input pairs and loads give
       61 % of the noise power, a 26 % cut of the whole was needed, twice
       the pairs' area removes about half of their flicker, some 10 % of the
       whole by the breakdown of the finding, and a smaller load gm needs a larger Vdsat than the
       0.36 V at the first stage's output leaves at slow_cold.
     - noise rows at every corner, aiming at 255 uV before the banks are
       drawn
     - Met: 253.1 uV at worst (fast_hot, 5 MHz setting), 242.0 uV at 10 MHz
       and 237.2 uV at 20 MHz there (CI run of 2026-12-24, clean clone of 870ea97). The supply current at tt
       rose from 3.89 to 5.19 mA, against an aim of 6 mA.
   * - 23
     - The drawn opamp's locked row ran at a bias code chosen by the supply
       (3 at 1.08 V, 27 at 1.32 V), read the margin at the last fall of the
       loop gain through 1 only, and loaded each virtual ground with one C1
       where the trim strings put about two.
     - high
     - opamp_loop takes the code that the search aims at from reference
       branches and a reference capacitor in its own deck, takes the least
       margin over every fall of every loop through 1, and loads each
       virtual ground as the filter loads OA1's.
     - signoff/opamp.toml at every corner; make crossings
     - Met on the extraction: 55.71, 54.25 and 56.91 degrees at tt, slow_cold
       and fast_hot with codes 14, 4 and 27 (signoff sim of opamp_loop on
       signoff/opamp.toml). A first load that put OA1's four banks on OA3's
       position gave 48.4 degrees at slow_cold (Design failures, section 40).
   * - 24
     - The CPU gate sat at its limit (177.1 CPU-min on a clean clone against
       180), was a limit in seconds that varies from run to run, and passed
       an empty run folder, nan and a negative time.
     - high
     - A gate on a count that tracks the CPU and does not vary: transistors
       times Newton iterations and analysis points of every ngspice run,
       with the expected runs read from the configurations. The CPU is still
       printed beside it.
     - kitrac/cpu.py in CI; tests/test_cpu.py for every bad input
     - The count of the CI run of 2026-12-24 (clean clone of fccff72) was
       9.25e9 against 1.23e10, with 123.9 CPU-min printed beside it.
       tests/test_cpu.py fails a missing run, an empty table, a missing,
       garbled, negative or non-finite count and a deck whose counter lines
       do not match its resets.
   * - 25
     - The first-stage lower loads are 13.8 mV in triode at fast_hot in a block
       run with OA1's real input network, and the schematic headroom deck,
       on an ideal 20 uA and vdd/3 inputs, missed them.
     - medium
     - vcn from three fingers of a lower load in triode under a copy of the
       cascode at twenty times its current density (a copy at the cascode's
       own density tracked Vdsat too steeply, Design failures, section 47);
       headroom measured at the trimmed bias and the filter's own common
       modes.
     - whole bench, every load and tail beyond saturation; rows
       tail_saturation and first_load_saturation of signoff/kitrac.toml at
       50 mV
     - Met: tails 154, 52 and 279 mV and first-stage loads with the cm1 diode
       56, 51 and 63 mV at tt, slow_cold and fast_hot (CI run of 2026-12-24, clean clone of 870ea97). The first-stage
       cascodes keep 43, 72 and 16 mV, listed in signoff/pending
       (first_cascodes), and the cm1 diode's cascode runs in triode at
       fast_hot by design (Design failures, section 48).
   * - 26
     - The first-stage common-mode loop corrects only +/-11 % of a unit's load
       current, because its sense tail is 10 uA against a fixed 40 uA
       injection.
     - medium
     - The sense tail carries half the cm1 diode's current (33.6 of 63 uA),
       the fixed injection the rest, and the sense pair is wide for its
       tail's headroom. The copy devices are placed among the units when the
       opamp is redrawn symmetric (signoff/pending, opamp_symmetry).
     - opamp_op on the extraction, row cm1_range of signoff/opamp.toml at
       25 %; opamp_op and opamp_hd3 over 30 fixed-seed samples (make
       opsweep)
     - Met: 26.9, 26.7 and 27.1 % at tt, slow_cold and fast_hot (CI run of 2026-12-24, clean clone of 870ea97).
       Over 30 samples at tt and slow_cold the first-stage common mode moves
       by 10 mV sigma against 37 and 43 mV before, no sample rails, and HD3
       is -54.1 dBc at worst against -43.7 dBc before (doc/opamp_mismatch.md).
   * - 27
     - The cutoff has thin margin (+3.35 % at fast_hot, -3.04 to +3.22 % under
       mismatch), the search ends 0.74, 0.76 and 0.33 step above the ideal
       code, and the replica's trim switches sit 0.23 to 0.50 V where the
       filter's sit at 0.36 V.
     - medium
     - Replica switches near the filter's, the ideal code from the branch's
       own resistance at each code, the cutoff bench at the passive
       crossings.
     - cutoff rows; search error in every calibrating bench
     - Open, listed in signoff/pending (corner_spread, cutoff_margin).
   * - 28
     - The drawn opamp's halves are not symmetric: 20.3 fF from inp to vdd
       against 7.8 fF from inn, 53.1 fF from outp to vss against 31.5 fF from
       outn. No bench drives the supply.
     - medium
     - Draw one half and mirror it, common-centroid second-stage pairs and
       loads, and a PSRR bench.
     - p and n capacitances within 10 %; PSRR in the datasheet
     - Open, listed in signoff/pending (opamp_symmetry).
   * - 29
     - The model bench's worst picks and scales (im3_of, the dynamic range,
       the two-tone amplitude, cubic_terms) and the stability bench's
       minimum had no known-answer test.
     - medium
     - Known-answer tests in both orders.
     - tests/test_model.py, tests/test_calibration_bench.py
     - Each test fails when its max becomes a min, a factor of 2 is lost or a
       sign is swapped; 18 such breaks of the code were each caught (pytest).
   * - 30
     - The hd3 bench printed HD3 from a record that could still miss 0.8 Vppd
       by more than 1 %.
     - medium
     - The bench fails.
     - pytest with a stand-in run that never reaches the swing
     - A record clipped 1.5 % short of the swing fails, one 0.5 % short passes
       (pytest).
   * - 31
     - The model used the 5 MHz bank at every setting, and the planted bank
       fault failed the model's 10 MHz row only because of it.
     - low
     - The model reads each setting's own bank, and the fault names the
       transistor row that it fails.
     - model bench; signoff faults
     - With the fault the cutoff bench gives +57.2 % at 10 MHz and the model's
       own 10 MHz cutoff moves by +56.7 % (cutoff and model benches at tt on a
       patched copy); the fault names cutoff_10mhz.
   * - 32
     - Documents out of date: the datasheet's capacitor values, section 2
       below, the codes in doc/calibration_mismatch.md, a CPU figure with no
       run.
     - low
     - Every figure from a named run.
     - reading
     - The datasheet and section 2 give the figures of the CI run named in
       each; doc/calibration_mismatch.md gives the sweep of this change.
   * - 33
     - The replica's four series branches put their trim switches 0 to 135 mV
       from vocm at 1.08 V, so they do not track the filter's switches.
     - high
     - One branch a side into four times the capacitance, with stiffer
       divider and tap gates so the precharge settles.
     - search error, printed in resistance by every calibrating bench
     - Open, listed in signoff/pending (replica_tracking).
   * - 34
     - The replica's half-step-short branch cannot be the extraction of a drawn
       branch of one geometry.
     - high
     - Make the replica half a step fast by its capacitor, or draw the short
       branch as a second leaf.
     - flat-extraction check of every filter bench; search error
     - Open, listed in signoff/pending (rbranch).
   * - 35
     - A shorter wait before the search had no figure to guard it, because
       the startup bench ramps the supply with en tied to it.
     - medium
     - The calibration deck prints the replica's bias current over the first
       and the last ramp (the bias sits at code 16 through the search) and
       its settling from en to within 1 %, and every calibration fails when
       it settles later than half the wait. The wait is 40 clocks (1 us).
     - every calibrating bench at every corner and sample
     - The bias settles 0.074 and 0.061 us after en at tt and slow_cold
       without mismatch, and 0.050 to 0.202 us over 60 mismatch samples at
       tt and slow_cold (calibration sweep of this change); the first ramp's
       bias is within 0.0004 % of the last's. The calibration deck takes 81
       instead of 136 CPU-s at slow_cold with the same code and window.
   * - 36
     - One lever cannot reach the cost target, and a gate in seconds can
       refuse a landing by chance.
     - medium
     - The count gate of case 24, the shorter wait of case 35, and nodesets:
       each bench finds the filter's operating point once a setting and
       writes it back as nodesets, so every later operating point takes a
       few iterations instead of about 400.
     - CI's count and CPU
     - All sign-off runs took 133.0 CPU-min in the CI run of 2026-12-23
       (clean clone of bc78a4c) against 162.5 and 177.1 before: stability
       15.9 instead of 34.2, whole 27.8 instead of 31.5, cutoff 48.0
       instead of 52.8, noise 5.3 instead of 7.0. A deck that needs a
       transient operating point runs again with resets (Design failures,
       section 41). The nodeset deck costs more than it saves in the
       cutoff and noise benches, which instead start without an op and
       switch settings at the enable sources (135 and 107 CPU-s at tt
       instead of 151 and 133, signoff sim). Nodesets stay in the
       stability and hd3 benches.
   * - 37
     - The drawn leaves' planned rows missed what matters: a monotonic trim
       passes steps 45 % off their size, and a comparator without mismatch
       shows only its systematic offset.
     - medium
     - Locked rows on the branch's largest step error (25 %), the
       comparator's offset (+/-4.2 mV, five samples) and the bias settling.
     - rbranch, comparator and gm_bias configurations
     - The locked limits are copied into signoff/. The leaves are not drawn
       yet, so the three configurations do not exist (listed in
       signoff/pending under rbranch, comparator and gm_bias). For the
       impedance scale every device of the bias core is 1.4 times wider, so
       its current rose 1.399 times at the same density (startup bench at
       tt, 27.33 against 19.53 uA).
   * - 38
     - The loop margin was read as the angle between T and -1, so a phase of
       -180-e read as +e. A loop of gain 1000 with three poles at 1 MHz read
       72.8 degrees where its phase is -252.8 degrees.
     - high
     - opamp_loop takes 180 degrees plus the phase summed step by step from
       1 kHz at every fall through unity, because each of its loops is stable
       when opened. The filter's loops broken at OA1 still hold the
       resonator of OA2 and OA3, so the stability bench keeps the angle from
       -1 as the local margin and fails as undecided when the phase steps
       by more than 30 degrees between adjacent points within a decade below
       a crossing.
     - opamp_loop checks its own method on the three-pole loop at every run;
       tests/test_opamp_loop.py runs the deck's margin lines in ngspice;
       tests/test_local_margin.py
     - The three-pole loop reads -72.77 degrees in every run of opamp_loop (CI run of 2026-12-24, clean clone of fccff72). No
       loop of the stability bench was undecided. The sharpest turn of
       OA1's loop (76 to 87 degrees a point) lies 16 to 18 times below its
       crossing at tt, and the largest step within a decade below any
       crossing is 9 degrees (stability bench at tt of this change).
   * - 39
     - The drawn opamp's row left out OA2's position, lumped the banks as
       their 10 MHz capacitance where the loops cross at 170 to 275 MHz, and
       ran only the rounded ideal code.
     - medium
     - opamp_loop places OA1, OA2 and OA3 in their positions with real rbank
       instances at the code on every virtual ground and output, and runs
       the ideal code and the ideal code + 2, because the search ends up to
       1.8 step above it.
     - signoff/opamp.toml, phase_margin row at every corner
     - Met on the extraction: 53.9, 55.7 and 56.6 degrees at tt,
       slow_cold and fast_hot, each set by OA3's differential loop at
       20 MHz, against 55.7, 54.3 and 56.9 degrees with the lumped banks
       (CI run of 2026-12-24, clean clone of fccff72). The crossings were not run with this deck.
   * - 40
     - The count gate passed with one fault's runs missing, since it asked
       for a bench run anywhere under the faults' folder.
     - medium
     - Each fault that fails spec:ROW must leave runs of ROW's bench under
       its own folder, read from the configuration.
     - kitrac/cpu.py in CI; tests/test_cpu.py with one fault's runs removed
     - The three faults of kitrac.toml each left runs of their own row's
       bench, 7 runs and a count of 5.40e8 (CI run of 2026-12-24, clean clone of fccff72). tests/test_cpu.py fails
       when one fault's runs are removed.
   * - 41
     - The wait guard covered only en stepped on a settled supply, while
       nothing kept en from being tied to a ramping supply.
     - medium
     - A calibration case with en released at the start of a supply ramping
       in 1 us, run once a corner in the whole bench. It fails when the
       replica's bias has not settled to within 1 % before the first trial ramp, or when
       the first trial ramp's bias is more than 1 % off the last's, and it
       prints its trim code beside the settled case's.
     - whole bench at every corner
     - Trim codes 15, 5 and 27 at tt, slow_cold and fast_hot, the same as
       the settled case; the bias settled 1.010, 1.019 and 0.971 us after
       the start of the ramp, against a first trial ramp at 1.201 us, and
       the first ramp's bias was within 0.005 % of the last (CI run of
       2026-12-24, clean clone of fccff72). en tied to vdd is withdrawn
       (case 49).
   * - 42
     - A transient operating point was caught only in decks that switch
       settings at the sources, while the stability deck runs one operating
       point and then nine AC analyses a load.
     - medium
     - Any deck whose log shows a transient operating point and that runs
       more than one analysis on one load runs again with a reset before
       each analysis, or fails where a reset cannot be placed.
     - tests/test_transient_op.py on stand-in logs; every command bench
     - One deck showed a transient operating point (cutoff bench,
       slow_cold sample 3) and ran again with resets; no stability deck
       showed one (CI run of 2026-12-24, clean clone of fccff72).
   * - 43
     - No check stood in for the antennas, which signoff does not check.
     - low
     - CI runs the kit's KLayout antenna deck (run_drc.py --antenna_only,
       one thread) on every drawn cell and fails on a violation or on a
       missing or unparsed report.
     - make antennas in CI; tests/test_antenna.py on stand-in reports
     - No violation of the 31 rules on opamp_core (CI run of 2026-12-24, clean clone of fccff72). The pending row antennas is a 'tool:' row that names
       this check.
   * - 44
     - Drawing the bias, the comparator and the branch breaks every read by
       device name (the wait guard's xo4a to xo4d, the probes xmp1 and
       xclkn, the branch switches and the bias nodesets).
     - high
     - Move these reads to ports or to leaves that stay schematics before
       the leaves are drawn.
     - every filter bench with each drawn leaf flat
     - Open, listed in signoff/pending (leaf_reads).
   * - 45
     - A drawn bias hides the bias fault, whose patch reaches only the
       schematic.
     - high
     - Move the fault into the bias's layout script, or into a level that
       stays a schematic.
     - signoff faults, each failing its own row
     - Open, listed in signoff/pending (bias_fault).
   * - 46
     - An impedance scale leaves the ideal-code references behind, so the
       ideal code could read 33.6 and be clamped to 31.
     - medium
     - opamp_loop fails on an ideal code or an ideal code + 2 outside 0 to
       31 instead of clamping it. The replica's capacitor and both reference
       squares are scaled with the branch (48.24 um sides, 3.5 pF).
     - the printed ideal code at every corner
     - Met: ideal codes 14.18, 4.32 and 26.51 at tt, slow_cold and fast_hot in
       the calibration deck, and 14.21, 4.34 and 26.55 in opamp_loop
       (CI run of 2026-12-24, clean clone of 870ea97), against 14.26, 4.24 and 26.67 before the scale.
   * - 47
     - The noise target before the banks are drawn had no ceiling after.
     - medium
     - 255 uV before the banks are drawn and 267 uV after, with the
       capacitors refitted on the extraction. The noise bench prints the
       10 MHz setting and the shares of the opamps and the resistors.
     - noise bench at every corner
     - 255 uV met: 253.1 uV at worst (CI run of 2026-12-24, clean clone of 870ea97). The opamps give 63 to 68 % of
       the noise power at 5 MHz. The 267 uV with the banks drawn is open,
       listed in signoff/pending (rbranch).
   * - 48
     - A search from a supply ramp could not be judged with bridges that
       switch at half the final supply, since logic on its own supply leaves
       reset at about 0.3 of the ramp. The 15 MHz mode had no stability case.
     - medium
     - The ramp case releases the logic's en at the start of the ramp and
       takes the logic's outputs through kit buffers on the ramping supply.
     - whole bench at every corner
     - See case 41. The 15 MHz mode is not built, listed in signoff/pending
       (mode_15mhz).
   * - 49
     - en tied to vdd starts the search logic, which has no power-on reset,
       from arbitrary flop states.
     - high
     - The tie is withdrawn; en is held low until the supply is in range.
     - none, a rule of use
     - Stated in both pin tables.

2. Results of the runs
======================

The CI run of 2026-12-24 on a clean clone of 870ea97 gave the following
results for the cases above, with the opamps as the drawn opamp's
extraction and the other blocks as schematics. The filter's impedance is
scaled by 1.4 against the run of fccff72 that the earlier results came from.

- The calibration ended on codes 15, 5 and 27 at tt, slow_cold and fast_hot,
  against ideal codes of 14.18, 4.32 and 26.51 from reference copies of a
  branch and a capacitor in the same deck (+0.82, +0.68 and +0.49 step).
  The 30-sample sweep of the design before the scale gave +0.74 and +0.76
  step on average at tt and slow_cold, and +1.8 step at worst
  (doc/calibration_mismatch.md); the search is no longer half a step fast
  (case 27, open).
- done rose 2.93 to 2.95 us after en, and the replica's bias settled to
  within 1 % 0.070 to 0.152 us after en without mismatch (case 35).
- Cutoff errors after trim were +0.47, +0.33 and +0.25 % at tt, within
  -2.50 and +3.04 % over the corners, and within -2.92 and +4.35 % over the
  fifteen mismatch samples, where fast_hot sample 3 ended one code low. The
  gain spread at half cutoff was at most 0.297 dB.
- HD3 at 0.8 Vppd was -51.8 dBc at worst (fast_hot, 5 MHz setting).
- Output noise was 253.1 uV at worst (fast_hot, 5 MHz setting, cases 22 and
  47), and 242.0 uV at fast_hot in the 10 MHz setting.
- The least local margin of OA1 to OA3 and the replica, over every loop and
  setting, was 55.9, 53.7 and 55.7 degrees at tt, slow_cold and fast_hot,
  with no loop undecided, and the drawn opamp alone in the three positions
  gave 56.5, 58.6 and 54.5 degrees from the unwrapped phase (cases 23, 38
  and 39).
- With en released at the start of a 1 us supply ramp the search ended on
  the settled case's code at every corner (case 41).
- The least margin beyond saturation of the opamps' tails was 52 mV and of
  the first-stage loads 51 mV, both at slow_cold, and the first-stage
  common-mode loop moves the loads by 26.7 % or more of their current
  (cases 25 and 26).
- The supply current at tt was 5.19 mA in the 20 MHz setting.
- The kit's antenna deck found no violation on the drawn opamp (case 43).
- The count of all sign-off runs was 8.52e9 against 1.23e10, with
  134.7 CPU-min, and the CI run took 28 minutes on 8 cores (cases 24, 36
  and 40).
