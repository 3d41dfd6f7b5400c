* ---------------------------------------------------------------------
* calpath.spice    bias, replica and comparator of the calibration
* ---------------------------------------------------------------------
* gm_bias must stay the first instance, so a mismatch sample draws the
* same values here in the calibration deck and in the filter decks.

.subckt calpath en t0 t1 t2 t3 t4 load cal_en rst clk cmp_en cmp ibias1 ibias2 ibias3
+ vocm vdd vss

xbias    en t0 t1 t2 t3 t4 load ibias1 ibias2 ibias3 ibias4 vocm vdd vss gm_bias
xrep     clk rst cal_en tn0 tn1 tn2 tn3 tn4 ibias4 vocm rampp rampn vdd vss replica
xcmp     rampp rampn clk cmp_en cmp vdd vss comparator
xtrim    t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss trimdrv

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cwibias4 ibias4 vss 10f
cwrampp  rampp  vss 5f
cwrampn  rampn  vss 5f

.ends calpath
