* ---------------------------------------------------------------------
* unitdrv.spice    buffers for the unit enables u1 and u2
* ---------------------------------------------------------------------
* u1 carries 16 bank enable switches and u2 32, about 0.28 and 0.56 pF of
* gates with the opamp control gates. The load is static between
* settings, so two inverters per line with edges of a few ns serve.

.subckt unitdrv u1 u2 ue1 ue2 vdd vss

* ---------------------------------------------------------------------
* u1
* ---------------------------------------------------------------------
xp1a   u1b  u1   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
xn1a   u1b  u1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u  pd=1.58u
xp1b   ue1  u1b  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=2  as=0.58p  ad=0.87p  ps=4.58u  pd=6.87u
xn1b   ue1  u1b  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u

* ---------------------------------------------------------------------
* u2, twice the load
* ---------------------------------------------------------------------
xp2a   u2b  u2   vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1  as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u
xn2a   u2b  u2   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u  pd=1.58u
xp2b   ue2  u2b  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4  as=1.16p  ad=1.45p  ps=9.16u  pd=11.45u
xn2b   ue2  u2b  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2  as=0.58p  ad=0.87p  ps=4.58u  pd=6.87u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cw1    u1b  vss  2f
cw2    u2b  vss  2f
cw3    ue1  vss  50f               $ runs to every bank and opamp
cw4    ue2  vss  50f

.ends unitdrv
