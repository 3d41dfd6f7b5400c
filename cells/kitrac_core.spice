* ---------------------------------------------------------------------------
* kitrac_core.spice    analog top of the Kitrac lowpass filter
* ---------------------------------------------------------------------------
* The calibration path is the first instance, so a mismatch sample draws the
* same values for it here and in the calibration deck.

* ---------------------------------------------------------------------------
* Integrating capacitors, cap_cmim squares
* ---------------------------------------------------------------------------
* Fitted by tools/fit_caps.py on the filter's model at tt and code 15,
* the code that the calibration finds there, with the model's
* parameters from the extracted opamp, all three settings at once
* (0.027 dB rms from the ladder). The ladder alone gives 1.596,
* 3.363 and 3.372 pF for 3.571 kohm.
.param side_c1 = 31.23u    $ 1.468 pF, 0.9194 of the ladder
.param side_c2 = 46.11u    $ 3.197 pF, 0.9506 of the ladder
.param side_c3 = 47.97u    $ 3.459 pF, 1.0257 of the ladder

.subckt kitrac_core inp inn outp outn clk en t0 t1 t2 t3 t4 load cal_en rst cmp_en cmp
+ u1 u2 vdd vss

* ---------------------------------------------------------------------------
* Calibration path and trim drive
* ---------------------------------------------------------------------------
xcal   en t0 t1 t2 t3 t4 load cal_en rst clk cmp_en cmp ib1 ib2 ib3 vocm vdd vss calpath
xtrim  t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss trimdrv
xunit  u1 u2 ue1 ue2 vdd vss unitdrv

* ---------------------------------------------------------------------------
* OA1: input, damping and feedback from OA2
* ---------------------------------------------------------------------------
xoa1     g1p g1n o1p o1n vocm ib1 en ue1 ue2 vss vdd vss opamp
xrin_p   inp g1p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xrin_n   inn g1n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xrd_p    o1p g1n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xrd_n    o1n g1p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xr21_p   o2p g1n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xr21_n   o2n g1p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xc1_p    o1p g1n cap_cmim w={side_c1} l={side_c1}
xc1_n    o1n g1p cap_cmim w={side_c1} l={side_c1}
* 2 R0 to ground returns the virtual ground from the 0.6 V input to vocm
xrg1_p   gmp g1p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xrg2_p   vss gmp tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xrg1_n   gmn g1n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xrg2_n   vss gmn tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank

* ---------------------------------------------------------------------------
* OA2: from OA1 and OA3
* ---------------------------------------------------------------------------
xoa2     g2p g2n o2p o2n vocm ib2 en ue1 ue2 vss vdd vss opamp
xr12_p   o1p g2p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xr12_n   o1n g2n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xr32_p   outp g2n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xr32_n   outn g2p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xc2_p    o2p g2n cap_cmim w={side_c2} l={side_c2}
xc2_n    o2n g2p cap_cmim w={side_c2} l={side_c2}

* ---------------------------------------------------------------------------
* OA3: output integrator with the fixed-load unit strapped on
* ---------------------------------------------------------------------------
xoa3     g3p g3n outp outn vocm ib3 en ue1 ue2 vdd vdd vss opamp
xr23_p   o2p g3p tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xr23_n   o2n g3n tn0 tn1 tn2 tn3 tn4 ue1 ue2 vdd vss rbank
xc3_p    outp g3n cap_cmim w={side_c3} l={side_c3}
xc3_n    outn g3p cap_cmim w={side_c3} l={side_c3}

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* virtual grounds carry three or four bank strings each, outputs a long run
cw_g1p   g1p vss 20f
cw_g1n   g1n vss 20f
cw_g2p   g2p vss 15f
cw_g2n   g2n vss 15f
cw_g3p   g3p vss 10f
cw_g3n   g3n vss 10f
cw_o1p   o1p vss 25f
cw_o1n   o1n vss 25f
cw_o2p   o2p vss 25f
cw_o2n   o2n vss 25f
cw_o3p   outp vss 40f
cw_o3n   outn vss 40f
cw_vocm  vocm vss 50f
.ends kitrac_core
