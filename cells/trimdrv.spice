* ---------------------------------------------------------------------
* trimdrv.spice    inverting drivers for the trim switch gates
* ---------------------------------------------------------------------
* Each output carries about 2.1 pF of switch gates from 16 banks. The
* load is static, so 1 um / 2 um inverters with edges near 14 ns serve.

.subckt trimdrv t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd vss

* ---------------------------------------------------------------------
* Inverters
* ---------------------------------------------------------------------
xp0    tn0  t0  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
xn0    tn0  t0  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

xp1    tn1  t1  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
xn1    tn1  t1  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

xp2    tn2  t2  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
xn2    tn2  t2  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

xp3    tn3  t3  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
xn3    tn3  t3  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

xp4    tn4  t4  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
xn4    tn4  t4  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cw0    tn0  vss  5f
cw1    tn1  vss  5f
cw2    tn2  vss  5f
cw3    tn3  vss  5f
cw4    tn4  vss  5f

.ends trimdrv
