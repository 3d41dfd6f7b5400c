* ---------------------------------------------------------------------
* gm_bias.spice    constant-gm bias, start-up, trim mux and vocm
* ---------------------------------------------------------------------
* The core is an NMOS beta multiplier of ratio 5 whose resistor is a
* unit branch, so the gm of xmn1 stays near 1.24/R at every corner. The
* current itself is not constant (12 uA at slow_cold, 30 uA at fast_hot
* per output) because xmn1 sits close to weak inversion.

.subckt gm_bias en t0 t1 t2 t3 t4 load ibias1 ibias2 ibias3 ibias4 vocm vdd vss

* ---------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------
* PMOS mirror: L 2 for output resistance, 0.52 V diode at slow_cold
xmp1   nb     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=2u    ng=1  as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u
xmp2   pb     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=2u    ng=1  as=2.32p   ad=2.32p   ps=16.58u  pd=16.58u

* constant-gm device: 4.5 uA at tt, gm/Id 14 /V
xmn1   nb     nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

* five copies of xmn1 over the resistor
xmn2a  pb     nb     rs     vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmn2b  pb     nb     rs     vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmn2c  pb     nb     rs     vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmn2d  pb     nb     rs     vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xmn2e  pb     nb     rs     vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

* ---------------------------------------------------------------------
* Bias resistor, a copy of rbranch with b at vss
* ---------------------------------------------------------------------
xrbody rs     rbody  vss    rppd  w=1u  l=51.738u  b=0
xren   rbody  en     rn5    vss  sg13_lv_nmos  w=7u    l=0.3u  ng=1  as=2.03p   ad=2.03p   ps=14.58u  pd=14.58u

xrseg0 rn1    vss    vss    rppd  w=1u  l=1.53u    b=0
xrseg1 rn2    rn1    vss    rppd  w=1u  l=2.94u    b=0
xrseg2 rn3    rn2    vss    rppd  w=1u  l=5.694u   b=0
xrseg3 rn4    rn3    vss    rppd  w=1u  l=11.791u  b=0
xrseg4 rn5    rn4    vss    rppd  w=1u  l=24.219u  b=0

xrsw0  rn1    tm0    vss    vss  sg13_lv_nmos  w=12u   l=0.3u  ng=1  as=3.48p   ad=3.48p   ps=24.58u  pd=24.58u
xrsw1  rn2    tm1    rn1    vss  sg13_lv_nmos  w=12u   l=0.3u  ng=1  as=3.48p   ad=3.48p   ps=24.58u  pd=24.58u
xrsw2  rn3    tm2    rn2    vss  sg13_lv_nmos  w=12u   l=0.3u  ng=1  as=3.48p   ad=3.48p   ps=24.58u  pd=24.58u
xrsw3  rn4    tm3    rn3    vss  sg13_lv_nmos  w=6u    l=0.3u  ng=1  as=1.74p   ad=1.74p   ps=12.58u  pd=12.58u
xrsw4  rn5    tm4    rn4    vss  sg13_lv_nmos  w=3u    l=0.3u  ng=1  as=0.87p   ad=0.87p   ps=6.58u   pd=6.58u

* ---------------------------------------------------------------------
* Trim mux, code 16 until load
* ---------------------------------------------------------------------
xpl    loadb  load   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xnl    loadb  load   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u

* bits 0 to 3: nand of load and t
xpa0   tm0    load   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xpb0   tm0    t0     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xna0   tm0    load   mx0    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xnb0   mx0    t0     vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

xpa1   tm1    load   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xpb1   tm1    t1     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xna1   tm1    load   mx1    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xnb1   mx1    t1     vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

xpa2   tm2    load   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xpb2   tm2    t2     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xna2   tm2    load   mx2    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xnb2   mx2    t2     vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

xpa3   tm3    load   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xpb3   tm3    t3     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xna3   tm3    load   mx3    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xnb3   mx3    t3     vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* bit 4: nor of loadb and t4
xpa4   my4    loadb  vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xpb4   tm4    t4     my4    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.58p   ad=0.58p   ps=4.58u   pd=4.58u
xna4   tm4    loadb  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xnb4   tm4    t4     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u

* ---------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------
xpe    enb    en     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xne    enb    en     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u

xoffp  pb     en     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u
xoffn  nb     enb    vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* ---------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------
* xsup pulls su high while the core is off, and xsui then drives current
* from pb into nb. Once the core runs, xsun (a copy of xmn1) holds su
* near 20 mV against the weak xsup, so xsui is off.
xsup   su     enb    vdd    vdd  sg13_lv_pmos  w=0.3u  l=10u    ng=1  as=0.087p  ad=0.087p  ps=1.18u   pd=1.18u
xsun   su     nb     vss    vss  sg13_lv_nmos  w=4u    l=2u     ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xsud   su     enb    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xsui   pb     su     nb     vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1  as=0.29p   ad=0.29p   ps=2.58u   pd=2.58u

* ---------------------------------------------------------------------
* Outputs, four copies of xmn1 each
* ---------------------------------------------------------------------
xo1a   ibias1 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo1b   ibias1 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo1c   ibias1 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo1d   ibias1 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

xo2a   ibias2 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo2b   ibias2 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo2c   ibias2 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo2d   ibias2 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

xo3a   ibias3 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo3b   ibias3 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo3c   ibias3 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo3d   ibias3 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

xo4a   ibias4 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo4b   ibias4 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo4c   ibias4 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xo4d   ibias4 nb     vss    vss  sg13_lv_nmos  w=4u    l=2u    ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u

* ---------------------------------------------------------------------
* vocm divider
* ---------------------------------------------------------------------
* three equal 40 kohm units for the 1/3 ratio, 10 uA at tt
xpv    vtop   enb    vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  as=1.16p   ad=1.16p   ps=8.58u   pd=8.58u
xrv1   vtop   vmid   vss    rppd  w=1u  l=155.4u  b=0
xrv2   vmid   vocm   vss    rppd  w=1u  l=155.4u  b=0
xrv3   vocm   vss    vss    rppd  w=1u  l=155.4u  b=0

* 2 pF against the 27 kohm of the divider
xcv    vocm   vss    cap_cmim  w=36u  l=36u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cwpb   pb     vss  2f
cwnb   nb     vss  5f
cwrs   rs     vss  2f
cwsu   su     vss  1f
cwrb   rbody  vss  1f
cwr1   rn1    vss  1f
cwr2   rn2    vss  1f
cwr3   rn3    vss  1f
cwr4   rn4    vss  1f
cwr5   rn5    vss  1f
cwvt   vtop   vss  2f
cwvm   vmid   vss  2f

.ends gm_bias
