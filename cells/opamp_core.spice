* ---------------------------------------------------------------------
* opamp_core.spice    drawn core of the two-stage feedforward opamp
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Control gates
* ---------------------------------------------------------------------
.subckt opamp_inv a y vdd vss
xmp      y       a       vdd     vdd     sg13_lv_pmos  w=1u     l=0.13u ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmn      y       a       vss     vss     sg13_lv_nmos  w=0.5u   l=0.13u ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

.subckt opamp_nand a b y vdd vss
xmpa     y       a       vdd     vdd     sg13_lv_pmos  w=1u     l=0.13u ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmpb     y       b       vdd     vdd     sg13_lv_pmos  w=1u     l=0.13u ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmna     y       a       x       vss     sg13_lv_nmos  w=1u     l=0.13u ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmnb     x       b       vss     vss     sg13_lv_nmos  w=1u     l=0.13u ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
.ends

.subckt opamp_nor a b y vdd vss
xmpa     x       a       vdd     vdd     sg13_lv_pmos  w=2u     l=0.13u ng=1  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
xmpb     y       b       x       vdd     sg13_lv_pmos  w=2u     l=0.13u ng=1  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
xmna     y       a       vss     vss     sg13_lv_nmos  w=0.5u   l=0.13u ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
xmnb     y       b       vss     vss     sg13_lv_nmos  w=0.5u   l=0.13u ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

* ---------------------------------------------------------------------
* Gate switches
* ---------------------------------------------------------------------
* tail gate: bias line when ctl is high, vdd when low
.subckt opamp_tail_switch ctl pbias gate vdd vss
xmpass   gate    ctl     pbias   vss     sg13_lv_nmos  w=1u     l=1u    ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u   $ L 1: 0.17 V overdrive on the bias line at slow_cold
xmpull   gate    ctl     vdd     vdd     sg13_lv_pmos  w=0.5u   l=0.13u ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

* load gate: common-mode line when ctl is high, vss when low
.subckt opamp_load_switch ctl ctlb cmfb gate vss
xmpass   gate    ctl     cmfb    vss     sg13_lv_nmos  w=4u     l=1u    ng=1  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u   $ wide: fast into the load gates
xmpull   gate    ctlb    vss     vss     sg13_lv_nmos  w=0.5u   l=0.13u ng=1  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
.ends

* ---------------------------------------------------------------------
* Input unit
* ---------------------------------------------------------------------
.subckt opamp_gm1 inp inn o1p o1n on off lg vcn vdd vss
* signal pair
xmat     tail    on      vdd     vdd     sg13_lv_pmos  w=20u    l=0.5u  ng=4  as=4.8p     ad=3.8p     ps=31.92u   pd=21.52u  $ 40 uA, four fingers of the bias diode
xmap     o1n     inp     tail    tail    sg13_lv_pmos  w=26u    l=0.4u  ng=2  as=7.54p    ad=4.94p    ps=53.16u   pd=26.76u  $ 1.3 uA/um, L 0.4 for first-stage gain
xman     o1p     inn     tail    tail    sg13_lv_pmos  w=26u    l=0.4u  ng=2  as=7.54p    ad=4.94p    ps=53.16u   pd=26.76u

* dummy pair
xmdt     taild   off     vdd     vdd     sg13_lv_pmos  w=20u    l=0.5u  ng=4  as=4.8p     ad=3.8p     ps=31.92u   pd=21.52u
xmdp     vss     inp     taild   taild   sg13_lv_pmos  w=26u    l=0.4u  ng=2  as=7.54p    ad=4.94p    ps=53.16u   pd=26.76u
xmdn     vss     inn     taild   taild   sg13_lv_pmos  w=26u    l=0.4u  ng=2  as=7.54p    ad=4.94p    ps=53.16u   pd=26.76u

* cascoded loads
xmlp     np      lg      vss     vss     sg13_lv_nmos  w=8u     l=1u    ng=4  as=1.92p    ad=1.52p    ps=13.92u   pd=9.52u   $ 2.5 uA/um, area for offset
xmln     nn      lg      vss     vss     sg13_lv_nmos  w=8u     l=1u    ng=4  as=1.92p    ad=1.52p    ps=13.92u   pd=9.52u
xmcp     o1p     vcn     np      vss     sg13_lv_nmos  w=4u     l=0.2u  ng=2  as=1.16p    ad=0.76p    ps=9.16u    pd=4.76u   $ short L keeps the cascode pole in the GHz
xmcn     o1n     vcn     nn      vss     sg13_lv_nmos  w=4u     l=0.2u  ng=2  as=1.16p    ad=0.76p    ps=9.16u    pd=4.76u

.ends

* ---------------------------------------------------------------------
* Output unit
* ---------------------------------------------------------------------
.subckt opamp_gm2 inp inn o1p o1n outp outn on off lg vdd vss

* second-stage pair
xmat     tail    on      vdd     vdd     sg13_lv_pmos  w=50u    l=0.5u  ng=10 as=10.5p    ad=9.5p     ps=64.2u    pd=53.8u   $ 100 uA: output current at 0.8 Vppd without clipping
xmap     outp    o1n     tail    tail    sg13_lv_pmos  w=27u    l=0.2u  ng=3  as=6.03p    ad=6.03p    ps=37.34u   pd=37.34u  $ short L keeps the first-stage node light
xman     outn    o1p     tail    tail    sg13_lv_pmos  w=27u    l=0.2u  ng=3  as=6.03p    ad=6.03p    ps=37.34u   pd=37.34u

* feedforward pair
xmft     tailf   on      vdd     vdd     sg13_lv_pmos  w=65u    l=0.5u  ng=13 as=12.85p   ad=12.85p   ps=75.14u   pd=75.14u  $ 130 uA: sets the loop bandwidth
xmfp     outp    inn     tailf   tailf   sg13_lv_pmos  w=52u    l=0.2u  ng=6  as=11.61p   ad=9.88p    ps=72.01u   pd=54.28u  $ L 0.2 for input capacitance
xmfn     outn    inp     tailf   tailf   sg13_lv_pmos  w=52u    l=0.2u  ng=6  as=11.61p   ad=9.88p    ps=72.01u   pd=54.28u

* dummy pairs
xmdt     taild   off     vdd     vdd     sg13_lv_pmos  w=50u    l=0.5u  ng=10 as=10.5p    ad=9.5p     ps=64.2u    pd=53.8u
xmdp     vss     o1n     taild   taild   sg13_lv_pmos  w=27u    l=0.2u  ng=3  as=6.03p    ad=6.03p    ps=37.34u   pd=37.34u
xmdn     vss     o1p     taild   taild   sg13_lv_pmos  w=27u    l=0.2u  ng=3  as=6.03p    ad=6.03p    ps=37.34u   pd=37.34u
xmet     taile   off     vdd     vdd     sg13_lv_pmos  w=65u    l=0.5u  ng=13 as=12.85p   ad=12.85p   ps=75.14u   pd=75.14u
xmep     vss     inn     taile   taile   sg13_lv_pmos  w=52u    l=0.2u  ng=6  as=11.61p   ad=9.88p    ps=72.01u   pd=54.28u
xmen     vss     inp     taile   taile   sg13_lv_pmos  w=52u    l=0.2u  ng=6  as=11.61p   ad=9.88p    ps=72.01u   pd=54.28u

* loads
xmlp     outp    lg      vss     vss     sg13_lv_nmos  w=23u    l=1u    ng=23 as=4.47p    ad=4.47p    ps=32.94u   pd=32.94u  $ 115 uA, 1 um fingers of the common-mode diode
xmln     outn    lg      vss     vss     sg13_lv_nmos  w=23u    l=1u    ng=23 as=4.47p    ad=4.47p    ps=32.94u   pd=32.94u

.ends

* ---------------------------------------------------------------------
* Output unit for the fixed load
* ---------------------------------------------------------------------
* The loads sink 40 uA less than the pairs give, which is the current of
* 10 kohm to vss at vocm, so the output stays at vocm with the fixed load.
.subckt opamp_gmx inp inn o1p o1n outp outn on off lg vdd vss

* second-stage pair
xmat     tail    on      vdd     vdd     sg13_lv_pmos  w=25u    l=0.5u  ng=5  as=5.25p    ad=5.25p    ps=32.1u    pd=32.1u   $ 50 uA
xmap     outp    o1n     tail    tail    sg13_lv_pmos  w=14u    l=0.2u  ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u
xman     outn    o1p     tail    tail    sg13_lv_pmos  w=14u    l=0.2u  ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u

* feedforward pair
xmft     tailf   on      vdd     vdd     sg13_lv_pmos  w=25u    l=0.5u  ng=5  as=5.25p    ad=5.25p    ps=32.1u    pd=32.1u   $ 50 uA
xmfp     outp    inn     tailf   tailf   sg13_lv_pmos  w=20u    l=0.2u  ng=2  as=5.8p     ad=3.8p     ps=41.16u   pd=20.76u
xmfn     outn    inp     tailf   tailf   sg13_lv_pmos  w=20u    l=0.2u  ng=2  as=5.8p     ad=3.8p     ps=41.16u   pd=20.76u

* dummy pairs
xmdt     taild   off     vdd     vdd     sg13_lv_pmos  w=25u    l=0.5u  ng=5  as=5.25p    ad=5.25p    ps=32.1u    pd=32.1u
xmdp     vss     o1n     taild   taild   sg13_lv_pmos  w=14u    l=0.2u  ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u
xmdn     vss     o1p     taild   taild   sg13_lv_pmos  w=14u    l=0.2u  ng=2  as=4.06p    ad=2.66p    ps=29.16u   pd=14.76u
xmet     taile   off     vdd     vdd     sg13_lv_pmos  w=25u    l=0.5u  ng=5  as=5.25p    ad=5.25p    ps=32.1u    pd=32.1u
xmep     vss     inn     taile   taile   sg13_lv_pmos  w=20u    l=0.2u  ng=2  as=5.8p     ad=3.8p     ps=41.16u   pd=20.76u
xmen     vss     inp     taile   taile   sg13_lv_pmos  w=20u    l=0.2u  ng=2  as=5.8p     ad=3.8p     ps=41.16u   pd=20.76u

* loads
xmlp     outp    lg      vss     vss     sg13_lv_nmos  w=2u     l=1u    ng=2  as=0.58p    ad=0.38p    ps=5.16u    pd=2.76u   $ 10 uA, 40 uA short of the pairs
xmln     outn    lg      vss     vss     sg13_lv_nmos  w=2u     l=1u    ng=2  as=0.58p    ad=0.38p    ps=5.16u    pd=2.76u

.ends

* ---------------------------------------------------------------------
* Core with the common-mode loops open
* ---------------------------------------------------------------------
* The common-mode lines are ports so that a testbench can break both loops.
* The opamp cell below joins them.
.subckt opamp_core inp inn outp outn vocm ibias en u1 u2 fix vdd vss cm1 cm1g cm2 cm2g

* bias
xmbias   ibias   ibias   vdd     vdd     sg13_lv_pmos  w=10u    l=0.5u  ng=2  as=2.9p     ad=1.9p     ps=21.16u   pd=10.76u  $ 5 um fingers: bias line low for switch overdrive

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
xnorx   fix     enb     dx      vdd     vss     opamp_nor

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
xtoffx   dx      ibias   offx    vdd     vss     opamp_tail_switch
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
xbx     inp     inn     o1p     o1n     outp    outn    onx     offx    lg2x    vdd     vss     opamp_gmx

* cascode bias
xmvt     vcn     on0     vdd     vdd     sg13_lv_pmos  w=5u     l=0.5u  ng=1  as=1.45p    ad=1.45p    ps=10.58u   pd=10.58u
xmvd     vcn     vcn     vss     vss     sg13_lv_nmos  w=0.25u  l=0.2u  ng=1  as=0.0725p  ad=0.0725p  ps=1.08u    pd=1.08u   $ narrow: 0.17 V across the lower loads

* first-stage common-mode loop
* The diode takes 40 uA more through a device like a pair side, which lowers
* the loop gain and raises its pole without a mirror error at vocm.
xmct1    ct1     on0     vdd     vdd     sg13_lv_pmos  w=5u     l=0.5u  ng=1  as=1.45p    ad=1.45p    ps=10.58u   pd=10.58u  $ 10 uA
xmcs1a   cs1     o1p     ct1     ct1     sg13_lv_pmos  w=1u     l=0.3u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u   $ narrow: low sense gain for margin at 20 MHz
xmcs1b   cs1     o1n     ct1     ct1     sg13_lv_pmos  w=1u     l=0.3u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmcr1a   cm1     vocm    ct1     ct1     sg13_lv_pmos  w=1u     l=0.3u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmcr1b   cm1     vocm    ct1     ct1     sg13_lv_pmos  w=1u     l=0.3u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmck1a   cs1     vcn     ns1     vss     sg13_lv_nmos  w=1u     l=0.2u  ng=1  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
xmck1b   cm1     vcn     nr1     vss     sg13_lv_nmos  w=9u     l=0.2u  ng=3  as=2.01p    ad=2.01p    ps=13.34u   pd=13.34u
xmcd1a   ns1     cs1     vss     vss     sg13_lv_nmos  w=2u     l=1u    ng=1  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
xmcd1b   nr1     cm1     vss     vss     sg13_lv_nmos  w=18u    l=1u    ng=9  as=3.62p    ad=3.62p    ps=23.62u   pd=23.62u  $ 45 uA in fingers of the lower loads
xmcx1    cx1     on0     vdd     vdd     sg13_lv_pmos  w=20u    l=0.5u  ng=4  as=4.8p     ad=3.8p     ps=31.92u   pd=21.52u
xmcy1    cm1     vocm    cx1     cx1     sg13_lv_pmos  w=40u    l=0.4u  ng=4  as=9.6p     ad=7.6p     ps=61.92u   pd=41.52u

* output common-mode loop
xrs1     outp    cms     vss     rppd  w=0.5u  l=200u  b=0 $ 104 kohm, ten times the 5 MHz load
xrs2     outn    cms     vss     rppd  w=0.5u  l=200u  b=0
xcs1     outp    cms     cap_cmim  w=5.8u  l=5.8u $ lead across the sense resistor
xcs2     outn    cms     cap_cmim  w=5.8u  l=5.8u
xmct2    ct2     on0     vdd     vdd     sg13_lv_pmos  w=10u    l=0.5u  ng=2  as=2.9p     ad=1.9p     ps=21.16u   pd=10.76u  $ 20 uA
xmcs2    cs2     cms     ct2     ct2     sg13_lv_pmos  w=10u    l=0.3u  ng=1  as=2.9p     ad=2.9p     ps=20.58u   pd=20.58u
xmcr2    cm2     vocm    ct2     ct2     sg13_lv_pmos  w=10u    l=0.3u  ng=1  as=2.9p     ad=2.9p     ps=20.58u   pd=20.58u
xmcd2a   cs2     cs2     vss     vss     sg13_lv_nmos  w=2u     l=1u    ng=2  as=0.58p    ad=0.38p    ps=5.16u    pd=2.76u
xmcd2b   cm2     cm2     vss     vss     sg13_lv_nmos  w=2u     l=1u    ng=2  as=0.58p    ad=0.38p    ps=5.16u    pd=2.76u   $ fingers of the output loads

.ends
