* ---------------------------------------------------------------------
* opamp_core.spice    drawn core of the two-stage feedforward opamp
* ---------------------------------------------------------------------
* Every unit runs 1.4 times the current of the first design at the same
* current density, for the filter's impedance scale. The fixed-load unit
* keeps its size, because the 10 kohm load does not scale.

* ---------------------------------------------------------------------
* Control gates
* ---------------------------------------------------------------------
.subckt opamp_inv a y vdd vss
xmp      y       a       vdd     vdd     sg13_lv_pmos  w=1u      l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmn      y       a       vss     vss     sg13_lv_nmos  w=0.5u    l=0.13u  ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

.subckt opamp_nand a b y vdd vss
xmpa     y       a       vdd     vdd     sg13_lv_pmos  w=1u      l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmpb     y       b       vdd     vdd     sg13_lv_pmos  w=1u      l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmna     y       a       x       vss     sg13_lv_nmos  w=1u      l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmnb     x       b       vss     vss     sg13_lv_nmos  w=1u      l=0.13u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
.ends

.subckt opamp_nor a b y vdd vss
xmpa     x       a       vdd     vdd     sg13_lv_pmos  w=2u      l=0.13u  ng=1  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
xmpb     y       b       x       vdd     sg13_lv_pmos  w=2u      l=0.13u  ng=1  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
xmna     y       a       vss     vss     sg13_lv_nmos  w=0.5u    l=0.13u  ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
xmnb     y       b       vss     vss     sg13_lv_nmos  w=0.5u    l=0.13u  ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

* ---------------------------------------------------------------------
* Gate switches
* ---------------------------------------------------------------------
* tail gate: bias line when ctl is high, vdd when low
.subckt opamp_tail_switch ctl pbias gate vdd vss
xmpass   gate    ctl     pbias   vss     sg13_lv_nmos  w=1u      l=1u     ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u     $ L 1: 0.17 V overdrive on the bias line at slow_cold
xmpull   gate    ctl     vdd     vdd     sg13_lv_pmos  w=0.5u    l=0.13u  ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

* load gate: common-mode line when ctl is high, vss when low
.subckt opamp_load_switch ctl ctlb cmfb gate vss
xmpass   gate    ctl     cmfb    vss     sg13_lv_nmos  w=5.6u    l=1u     ng=1  as=1.624p   ad=1.624p   ps=11.78u   pd=11.78u    $ wide: fast into the load gates
xmpull   gate    ctlb    vss     vss     sg13_lv_nmos  w=0.5u    l=0.13u  ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

* ---------------------------------------------------------------------
* Input unit
* ---------------------------------------------------------------------
.subckt opamp_gm1 inp inn o1p o1n on off lg vcn vdd vss

* signal pair
xmat     tail    on      vdd     vdd     sg13_lv_pmos  w=28u     l=0.5u   ng=4  as=6.72p    ad=5.32p    ps=43.92u   pd=29.52u    $ 56 uA, four fingers of the bias diode
xmap     o1n     inp     tail    tail    sg13_lv_pmos  w=36.4u   l=0.4u   ng=2  as=10.556p  ad=6.916p   ps=73.96u   pd=37.16u    $ 0.77 uA/um, L 0.4 for first-stage gain
xman     o1p     inn     tail    tail    sg13_lv_pmos  w=36.4u   l=0.4u   ng=2  as=10.556p  ad=6.916p   ps=73.96u   pd=37.16u

* dummy pair
xmdt     taild   off     vdd     vdd     sg13_lv_pmos  w=28u     l=0.5u   ng=4  as=6.72p    ad=5.32p    ps=43.92u   pd=29.52u
xmdp     vss     inp     taild   taild   sg13_lv_pmos  w=36.4u   l=0.4u   ng=2  as=10.556p  ad=6.916p   ps=73.96u   pd=37.16u
xmdn     vss     inn     taild   taild   sg13_lv_pmos  w=36.4u   l=0.4u   ng=2  as=10.556p  ad=6.916p   ps=73.96u   pd=37.16u

* cascoded loads
xmlp     np      lg      vss     vss     sg13_lv_nmos  w=11.2u   l=1u     ng=4  as=2.688p   ad=2.128p   ps=18.72u   pd=12.72u    $ 2.5 uA/um, area for offset
xmln     nn      lg      vss     vss     sg13_lv_nmos  w=11.2u   l=1u     ng=4  as=2.688p   ad=2.128p   ps=18.72u   pd=12.72u
xmcp     o1p     vcn     np      vss     sg13_lv_nmos  w=28u     l=0.2u   ng=4  as=6.72p    ad=5.32p    ps=43.92u   pd=29.52u    $ 1 uA/um, near weak inversion for the least Vdsat
xmcn     o1n     vcn     nn      vss     sg13_lv_nmos  w=28u     l=0.2u   ng=4  as=6.72p    ad=5.32p    ps=43.92u   pd=29.52u
.ends

* ---------------------------------------------------------------------
* Output unit
* ---------------------------------------------------------------------
.subckt opamp_gm2 inp inn o1p o1n outp outn on off lg vdd vss

* second-stage pair
xmat     tail    on      vdd     vdd     sg13_lv_pmos  w=70u     l=0.5u   ng=10 as=14.7p    ad=13.3p    ps=88.2u    pd=73.8u     $ 140 uA: output current at 0.8 Vppd without clipping
xmap     outp    o1n     tail    tail    sg13_lv_pmos  w=37.8u   l=0.2u   ng=3  as=8.442p   ad=8.442p   ps=51.74u   pd=51.74u    $ short L keeps the first-stage node light
xman     outn    o1p     tail    tail    sg13_lv_pmos  w=37.8u   l=0.2u   ng=3  as=8.442p   ad=8.442p   ps=51.74u   pd=51.74u

* feedforward pair
xmft     tailf   on      vdd     vdd     sg13_lv_pmos  w=91u     l=0.5u   ng=13 as=17.99p   ad=17.99p   ps=103.14u  pd=103.14u   $ 182 uA: sets the loop bandwidth
xmfp     outp    inn     tailf   tailf   sg13_lv_pmos  w=72.8u   l=0.2u   ng=8  as=15.652p  ad=13.832p  ps=94.44u   pd=75.84u    $ L 0.2 for input capacitance
xmfn     outn    inp     tailf   tailf   sg13_lv_pmos  w=72.8u   l=0.2u   ng=8  as=15.652p  ad=13.832p  ps=94.44u   pd=75.84u

* dummy pairs
xmdt     taild   off     vdd     vdd     sg13_lv_pmos  w=70u     l=0.5u   ng=10 as=14.7p    ad=13.3p    ps=88.2u    pd=73.8u
xmdp     vss     o1n     taild   taild   sg13_lv_pmos  w=37.8u   l=0.2u   ng=3  as=8.442p   ad=8.442p   ps=51.74u   pd=51.74u
xmdn     vss     o1p     taild   taild   sg13_lv_pmos  w=37.8u   l=0.2u   ng=3  as=8.442p   ad=8.442p   ps=51.74u   pd=51.74u
xmet     taile   off     vdd     vdd     sg13_lv_pmos  w=91u     l=0.5u   ng=13 as=17.99p   ad=17.99p   ps=103.14u  pd=103.14u
xmep     vss     inn     taile   taile   sg13_lv_pmos  w=72.8u   l=0.2u   ng=8  as=15.652p  ad=13.832p  ps=94.44u   pd=75.84u
xmen     vss     inp     taile   taile   sg13_lv_pmos  w=72.8u   l=0.2u   ng=8  as=15.652p  ad=13.832p  ps=94.44u   pd=75.84u

* loads
xmlp     outp    lg      vss     vss     sg13_lv_nmos  w=32.2u   l=1u     ng=23 as=6.258p   ad=6.258p   ps=42.54u   pd=42.54u    $ 161 uA, fingers of the common-mode diode
xmln     outn    lg      vss     vss     sg13_lv_nmos  w=32.2u   l=1u     ng=23 as=6.258p   ad=6.258p   ps=42.54u   pd=42.54u
.ends

* ---------------------------------------------------------------------
* Output unit for the fixed load
* ---------------------------------------------------------------------
* The loads sink 40 uA less than the pairs give, which is the current of
* 10 kohm to vss at vocm, so the output stays at vocm with the fixed load.
* The unit is either on or off for good, so it has no dummies.
.subckt opamp_gmx inp inn o1p o1n outp outn on lg vdd vss

* second-stage pair
xmat     tail    on      vdd     vdd     sg13_lv_pmos  w=25u     l=0.5u   ng=5  as=5.25p    ad=5.25p    ps=32.1u    pd=32.1u     $ 50 uA
xmap     outp    o1n     tail    tail    sg13_lv_pmos  w=14u     l=0.2u   ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u
xman     outn    o1p     tail    tail    sg13_lv_pmos  w=14u     l=0.2u   ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u

* feedforward pair
xmft     tailf   on      vdd     vdd     sg13_lv_pmos  w=25u     l=0.5u   ng=5  as=5.25p    ad=5.25p    ps=32.1u    pd=32.1u     $ 50 uA
xmfp     outp    inn     tailf   tailf   sg13_lv_pmos  w=20u     l=0.2u   ng=2  as=5.8p     ad=3.8p     ps=41.16u   pd=20.76u
xmfn     outn    inp     tailf   tailf   sg13_lv_pmos  w=20u     l=0.2u   ng=2  as=5.8p     ad=3.8p     ps=41.16u   pd=20.76u

* loads
xmlp     outp    lg      vss     vss     sg13_lv_nmos  w=2u      l=1u     ng=2  as=0.58p    ad=0.38p    ps=5.16u    pd=2.76u     $ 10 uA, 40 uA short of the pairs
xmln     outn    lg      vss     vss     sg13_lv_nmos  w=2u      l=1u     ng=2  as=0.58p    ad=0.38p    ps=5.16u    pd=2.76u
.ends

* ---------------------------------------------------------------------
* Core with the common-mode loops open
* ---------------------------------------------------------------------
* The common-mode lines are ports so that a testbench can break both loops.
* The opamp cell below joins them.
.subckt opamp_core inp inn outp outn vocm ibias en u1 u2 fix vdd vss cm1 cm1g cm2 cm2g

* bias
xmbias   ibias   ibias   vdd     vdd     sg13_lv_pmos  w=14u     l=0.5u   ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u    $ 7 um fingers: bias line low for switch overdrive

* unit enables
xinv0   en      enb     vdd     vss     opamp_inv
xnand1  u1      en      s1b     vdd     vss     opamp_nand
xinv1   s1b     s1      vdd     vss     opamp_inv
xnor1   u1      enb     d1      vdd     vss     opamp_nor
xnand2  u2      en      s2b     vdd     vss     opamp_nand
xinv2   s2b     s2      vdd     vss     opamp_inv
xnor2   u2      enb     d2      vdd     vss     opamp_nor
xnandx  fix     en      sxb     vdd     vss     opamp_nand
xinvx   sxb     sx      vdd     vss     opamp_inv

* tail and load gates
* U0 loads hang on the common-mode lines directly, which fall to vss with en low.
xton0    en      ibias   on0     vdd     vss     opamp_tail_switch
xton1    s1      ibias   on1     vdd     vss     opamp_tail_switch
xtoff1   d1      ibias   off1    vdd     vss     opamp_tail_switch
xlg11    s1      s1b     cm1g    lg11    vss     opamp_load_switch
xlg21    s1      s1b     cm2g    lg21    vss     opamp_load_switch
xton2    s2      ibias   on2     vdd     vss     opamp_tail_switch
xtoff2   d2      ibias   off2    vdd     vss     opamp_tail_switch
xlg12    s2      s2b     cm1g    lg12    vss     opamp_load_switch
xlg22    s2      s2b     cm2g    lg22    vss     opamp_load_switch
xtonx    sx      ibias   onx     vdd     vss     opamp_tail_switch
xlg2x    sx      sxb     cm2g    lg2x    vss     opamp_load_switch

* input stage, weights 1, 1, 2
xa0     inp     inn     o1p     o1n     on0     vdd     cm1g    vcn     vdd     vss     opamp_gm1
xa1     inp     inn     o1p     o1n     on1     off1    lg11    vcn     vdd     vss     opamp_gm1
xa2     inp     inn     o1p     o1n     on2     off2    lg12    vcn     vdd     vss     opamp_gm1
xa3     inp     inn     o1p     o1n     on2     off2    lg12    vcn     vdd     vss     opamp_gm1

* output stage, weights 1, 1, 2, and the fixed-load unit
xb0     inp     inn     o1p     o1n     outp    outn    on0     vdd     cm2g    vdd     vss     opamp_gm2
xb1     inp     inn     o1p     o1n     outp    outn    on1     off1    lg21    vdd     vss     opamp_gm2
xb2     inp     inn     o1p     o1n     outp    outn    on2     off2    lg22    vdd     vss     opamp_gm2
xb3     inp     inn     o1p     o1n     outp    outn    on2     off2    lg22    vdd     vss     opamp_gm2
xbx     inp     inn     o1p     o1n     outp    outn    onx     lg2x    vdd     vss     opamp_gmx

* cascode bias
* Three fingers of a lower load under a cascode copy at twenty times the
* cascode's current density. A copy at the cascode's own density tracks
* Vdsat too steeply and leaves no room for the cascodes at fast_hot; the
* denser copy keeps the loads 50 to 65 mV beyond saturation at every corner.
xmvt     vcn     on0     vdd     vdd     sg13_lv_pmos  w=14u     l=0.5u   ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u    $ 28 uA
xmvc     vcn     vcn     vx      vss     sg13_lv_nmos  w=1.4u    l=0.2u   ng=1  as=0.406p   ad=0.406p   ps=3.38u    pd=3.38u
xmvl     vx      vcn     vss     vss     sg13_lv_nmos  w=8.4u    l=1u     ng=3  as=1.876p   ad=1.876p   ps=12.54u   pd=12.54u    $ three fingers of a lower load, in triode

* first-stage common-mode loop
* The sense tail is half the diode current, so the loop can move the loads
* by a quarter of their current either way. The rest of the diode current
* comes through a device like a pair side, which lowers the loop gain. The
* diode's cascode holds its drain near the loads' drains; at fast_hot the
* diode's gate sits only about 70 mV above them, so it runs in triode there.
xmct1    ct1     on0     vdd     vdd     sg13_lv_pmos  w=16.8u   l=0.5u   ng=4  as=4.032p   ad=3.192p   ps=27.12u   pd=18.32u    $ 33.6 uA
xmcs1a   cs1     o1p     ct1     ct1     sg13_lv_pmos  w=8.4u    l=0.3u   ng=2  as=2.436p   ad=1.596p   ps=17.96u   pd=9.16u     $ wide: low Vsg for the tail's headroom
xmcs1b   cs1     o1n     ct1     ct1     sg13_lv_pmos  w=8.4u    l=0.3u   ng=2  as=2.436p   ad=1.596p   ps=17.96u   pd=9.16u
xmcr1a   cm1     vocm    ct1     ct1     sg13_lv_pmos  w=8.4u    l=0.3u   ng=2  as=2.436p   ad=1.596p   ps=17.96u   pd=9.16u
xmcr1b   cm1     vocm    ct1     ct1     sg13_lv_pmos  w=8.4u    l=0.3u   ng=2  as=2.436p   ad=1.596p   ps=17.96u   pd=9.16u
xmcd1a   cs1     cs1     vss     vss     sg13_lv_nmos  w=5.6u    l=1u     ng=2  as=1.624p   ad=1.064p   ps=12.36u   pd=6.36u
xmck1b   cm1     vcn     nr1     vss     sg13_lv_nmos  w=126u    l=0.2u   ng=18 as=25.34p   ad=23.94p   ps=147.24u  pd=132.84u   $ wide: little drop in triode
xmcd1b   nr1     cm1     vss     vss     sg13_lv_nmos  w=25.2u   l=1u     ng=9  as=5.068p   ad=5.068p   ps=31.62u   pd=31.62u    $ 63 uA in fingers of the lower loads
xmcx1    cx1     on0     vdd     vdd     sg13_lv_pmos  w=23.1u   l=0.5u   ng=3  as=5.159p   ad=5.159p   ps=32.14u   pd=32.14u    $ 46.2 uA
xmcy1    cm1     vocm    cx1     cx1     sg13_lv_pmos  w=56u     l=0.4u   ng=4  as=13.44p   ad=10.64p   ps=85.92u   pd=57.52u

* output common-mode loop
xrs1     outp    cms     vss     rppd  w=0.5u  l=143u  b=0 $ 74 kohm, ten times the 5 MHz load
xrs2     outn    cms     vss     rppd  w=0.5u  l=143u  b=0
xcs1     outp    cms     cap_cmim  w=6.86u  l=6.86u $ lead across the sense resistor
xcs2     outn    cms     cap_cmim  w=6.86u  l=6.86u
xmct2    ct2     on0     vdd     vdd     sg13_lv_pmos  w=14u     l=0.5u   ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u    $ 28 uA
xmcs2    cs2     cms     ct2     ct2     sg13_lv_pmos  w=14u     l=0.3u   ng=1  as=4.06p    ad=4.06p    ps=28.58u   pd=28.58u
xmcr2    cm2     vocm    ct2     ct2     sg13_lv_pmos  w=14u     l=0.3u   ng=1  as=4.06p    ad=4.06p    ps=28.58u   pd=28.58u
xmcd2a   cs2     cs2     vss     vss     sg13_lv_nmos  w=2.8u    l=1u     ng=2  as=0.812p   ad=0.532p   ps=6.76u    pd=3.56u
xmcd2b   cm2     cm2     vss     vss     sg13_lv_nmos  w=2.8u    l=1u     ng=2  as=0.812p   ad=0.532p   ps=6.76u    pd=3.56u     $ fingers of the output loads

.ends
