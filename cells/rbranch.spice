* ---------------------------------------------------------------------
* rbranch.spice    unit resistor branch with five-bit trim string
* ---------------------------------------------------------------------
* Each segment is longer than its weight by the on-resistance of its
* shorting switch at tt, so every trim step is 0.0177 Ru at tt.

.subckt rbranch a b tn0 tn1 tn2 tn3 tn4 on vss lead=0

* ---------------------------------------------------------------------
* Body, lead capacitor and enable switch
* ---------------------------------------------------------------------
* body: code 0 totals 10.71 kohm with the six switches; lead=1 makes the
* branch half a trim step (126 ohm) short, for the replica
xbody  a      nbody  vss    rppd  w=1.4u  l={51.738u - lead*0.69u}  b=0

* The lead capacitor cancels the delay of the trim string's switch
* capacitance behind its segments, which would otherwise pull the 5 MHz
* cutoff low against the 20 MHz one. Its size is set on the cutoff bench
* at tt and must follow any change of the switches.
xlead  a      nbody  cap_cmim  w=6.39u  l=6.39u  $ 62 fF, least spread of the three cutoffs

* enable: 0.20 kohm at tt, wide for HD3 at slow_cold, where it carries
* the signal current at 0.26 V overdrive
xen    nbody  on     n5     vss   sg13_lv_nmos  w=9.8u   l=0.3u  ng=1  as=2.842p  ad=2.842p  ps=20.18u  pd=20.18u

* ---------------------------------------------------------------------
* Trim string, LSB at b
* ---------------------------------------------------------------------
xseg0  n1     b      vss    rppd  w=1.4u  l=1.53u    b=0
xseg1  n2     n1     vss    rppd  w=1.4u  l=2.94u    b=0
xseg2  n3     n2     vss    rppd  w=1.4u  l=5.694u   b=0
xseg3  n4     n3     vss    rppd  w=1.4u  l=11.791u  b=0
xseg4  n5     n4     vss    rppd  w=1.4u  l=24.219u  b=0

* Widths fall with the bit weight above bit 2 to keep the string's
* capacitance on the virtual ground down, and are twice those first
* chosen because their on-resistance set HD3 at slow_cold. On-resistance
* at tt in kohm is 0.11, 0.11, 0.11, 0.24 and 0.51.
xsw0   n1     tn0    b      vss   sg13_lv_nmos  w=16.8u  l=0.3u  ng=1  as=4.872p  ad=4.872p  ps=34.18u  pd=34.18u
xsw1   n2     tn1    n1     vss   sg13_lv_nmos  w=16.8u  l=0.3u  ng=1  as=4.872p  ad=4.872p  ps=34.18u  pd=34.18u
xsw2   n3     tn2    n2     vss   sg13_lv_nmos  w=16.8u  l=0.3u  ng=1  as=4.872p  ad=4.872p  ps=34.18u  pd=34.18u
xsw3   n4     tn3    n3     vss   sg13_lv_nmos  w=8.4u   l=0.3u  ng=1  as=2.436p  ad=2.436p  ps=17.38u  pd=17.38u
xsw4   n5     tn4    n4     vss   sg13_lv_nmos  w=4.2u   l=0.3u  ng=1  as=1.218p  ad=1.218p  ps=8.98u   pd=8.98u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cwbody nbody  vss  1f
cw1    n1     vss  1f
cw2    n2     vss  1f
cw3    n3     vss  1f
cw4    n4     vss  1f
cw5    n5     vss  1f

.ends rbranch
