* ---------------------------------------------------------------------
* replica.spice    replica integrator of the trim search
* ---------------------------------------------------------------------

.subckt replica clk rst cal_en tn0 tn1 tn2 tn3 tn4 ibias vocm rampp rampn vdd vss

* ---------------------------------------------------------------------
* Divider, reset switches and flop
* ---------------------------------------------------------------------
xfront   clk rst cal_en hi lo outp outn inp inn rampp rampn vdd vss replica_front

* ---------------------------------------------------------------------
* Opamp, all units on, fixed-load unit off
* ---------------------------------------------------------------------
xamp     inp inn outp outn vocm ibias cal_en vdd vdd vss vdd vss opamp

* ---------------------------------------------------------------------
* Four unit branches per side, trim ends toward the opamp
* ---------------------------------------------------------------------
* Each branch is half a trim step short (lead=1), so the replica runs half
* a step fast at every code and the search ends on the nearest code.
xrp1     lo  sp1 tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrp2     sp1 sp2 tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrp3     sp2 sp3 tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrp4     sp3 inn tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrn1     hi  sn1 tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrn2     sn1 sn2 tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrn3     sn2 sn3 tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
xrn4     sn3 inp tn0 tn1 tn2 tn3 tn4 vdd vss rbranch lead=1
* ---------------------------------------------------------------------
* Integrating capacitors
* ---------------------------------------------------------------------
* 3.5 pF: 200 ns with four unit branches at T = 1
xcp      rampp inn cap_cmim w=48.24u l=48.24u
xcn      rampn inp cap_cmim w=48.24u l=48.24u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cwinp    inp  vss 10f
cwinn    inn  vss 10f
cwoutp   outp vss 10f
cwoutn   outn vss 10f
cwsp1    sp1  vss 2f
cwsp2    sp2  vss 2f
cwsp3    sp3  vss 2f
cwsn1    sn1  vss 2f
cwsn2    sn2  vss 2f
cwsn3    sn3  vss 2f

.ends replica
