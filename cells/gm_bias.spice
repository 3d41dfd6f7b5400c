* ---------------------------------------------------------------------
* gm_bias.spice    constant-gm bias, start-up, trim mux and vocm
* ---------------------------------------------------------------------
* The core is an NMOS beta multiplier of ratio 5 whose resistor is a
* unit branch, so the gm of xmn1 stays near 1.24/R at every corner. The
* current itself is not constant (17 uA at slow_cold, 42 uA at fast_hot
* per output) because xmn1 sits close to weak inversion.

.subckt gm_bias en t0 t1 t2 t3 t4 load ibias1 ibias2 ibias3 ibias4 vocm vdd vss

* ---------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------
* PMOS mirror: L 2 for output resistance, 0.52 V diode at slow_cold
xmp1   nb     pb     vdd    vdd  sg13_lv_pmos  w=11.2u l=2u    ng=1  as=3.248p  ad=3.248p  ps=22.98u  pd=22.98u
xmp2   pb     pb     vdd    vdd  sg13_lv_pmos  w=11.2u l=2u    ng=1  as=3.248p  ad=3.248p  ps=22.98u  pd=22.98u

* constant-gm device: 6.3 uA at tt, gm/Id 14 /V
xmn1   nb     nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

* five copies of xmn1 over the resistor
xmn2a  pb     nb     rs     vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xmn2b  pb     nb     rs     vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xmn2c  pb     nb     rs     vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xmn2d  pb     nb     rs     vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xmn2e  pb     nb     rs     vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

* ---------------------------------------------------------------------
* Bias resistor, a copy of rbranch with b at vss
* ---------------------------------------------------------------------
xrbody rs     rbody  vss    rppd  w=1.4u  l=51.738u  b=0
xren   rbody  en     rn5    vss  sg13_lv_nmos  w=9.8u  l=0.3u  ng=1  as=2.842p  ad=2.842p  ps=20.18u  pd=20.18u

xrseg0 rn1    vss    vss    rppd  w=1.4u  l=1.53u    b=0
xrseg1 rn2    rn1    vss    rppd  w=1.4u  l=2.94u    b=0
xrseg2 rn3    rn2    vss    rppd  w=1.4u  l=5.694u   b=0
xrseg3 rn4    rn3    vss    rppd  w=1.4u  l=11.791u  b=0
xrseg4 rn5    rn4    vss    rppd  w=1.4u  l=24.219u  b=0

xrsw0  rn1    tm0    vss    vss  sg13_lv_nmos  w=16.8u l=0.3u  ng=1  as=4.872p  ad=4.872p  ps=34.18u  pd=34.18u
xrsw1  rn2    tm1    rn1    vss  sg13_lv_nmos  w=16.8u l=0.3u  ng=1  as=4.872p  ad=4.872p  ps=34.18u  pd=34.18u
xrsw2  rn3    tm2    rn2    vss  sg13_lv_nmos  w=16.8u l=0.3u  ng=1  as=4.872p  ad=4.872p  ps=34.18u  pd=34.18u
xrsw3  rn4    tm3    rn3    vss  sg13_lv_nmos  w=8.4u  l=0.3u  ng=1  as=2.436p  ad=2.436p  ps=17.38u  pd=17.38u
xrsw4  rn5    tm4    rn4    vss  sg13_lv_nmos  w=4.2u  l=0.3u  ng=1  as=1.218p  ad=1.218p  ps=8.98u   pd=8.98u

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
* near 20 mV against the weak xsup, so xsui is off. xsup and xsui scale
* with the core, because a kick of fixed size settles a larger core late.
xsup   su     enb    vdd    vdd  sg13_lv_pmos  w=0.42u l=10u    ng=1  as=0.122p  ad=0.122p  ps=1.42u   pd=1.42u
xsun   su     nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u     ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xsud   su     enb    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.145p  ad=0.145p  ps=1.58u   pd=1.58u
xsui   pb     su     nb     vss  sg13_lv_nmos  w=1.4u  l=0.5u   ng=1  as=0.406p  ad=0.406p  ps=3.38u   pd=3.38u

* ---------------------------------------------------------------------
* Outputs, four copies of xmn1 each
* ---------------------------------------------------------------------
xo1a   ibias1 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo1b   ibias1 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo1c   ibias1 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo1d   ibias1 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

xo2a   ibias2 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo2b   ibias2 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo2c   ibias2 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo2d   ibias2 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

xo3a   ibias3 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo3b   ibias3 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo3c   ibias3 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo3d   ibias3 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

xo4a   ibias4 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo4b   ibias4 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo4c   ibias4 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xo4d   ibias4 nb     vss    vss  sg13_lv_nmos  w=5.6u  l=2u    ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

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
