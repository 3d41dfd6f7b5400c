* ---------------------------------------------------------------------
* comparator.spice    strobed PMOS-input StrongARM latch with SR output
* ---------------------------------------------------------------------

.subckt comparator inp inn clk en q vdd vss

* ---------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------
xclkn     clkb   clk    vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclkp     clkb   clk    vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xclin     clki   clkb   vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclip     clki   clkb   vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u

* Four inverters delay the start of the strobe to match the reset flop
* of the replica, so that the ramp window is eight periods within 0.1 ns.
* The enable latch stays on the undelayed clock because en arrives only
* a few hundred ps after the rising edge.
xck1n     ck1    clki   vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xck1p     ck1    clki   vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck2n     ck2    ck1    vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xck2p     ck2    ck1    vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck3n     ck3    ck2    vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xck3p     ck3    ck2    vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck4n     clkd   ck3    vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xck4p     clkd   ck3    vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---------------------------------------------------------------------
* Enable latch
* ---------------------------------------------------------------------
* en is taken only while clk is low, so the strobe below never sees it
* change during a high clock and cannot be cut short.
xenpn     enl    clkb   en     vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xenpp     enl    clki   en     vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xenin     enlb   enl    vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xenip     enlb   enl    vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xenfn     enlf   enlb   vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xenfp     enlf   enlb   vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xenkn     enl    clki   enlf   vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xenkp     enl    clkb   enlf   vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---------------------------------------------------------------------
* Strobe
* ---------------------------------------------------------------------
* the strobe starts on the delayed clock and ends on the undelayed one
xstan1    stb    clki   stx    vss    sg13_lv_nmos w=1.50u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xstan2    stx    enl    sty    vss    sg13_lv_nmos w=1.50u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xstan3    sty    clkd   vss    vss    sg13_lv_nmos w=1.50u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xstap1    stb    clki   vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xstap2    stb    enl    vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xstap3    stb    clkd   vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xstb1n    st     stb    vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xstb1p    st     stb    vdd    vdd    sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xstb2n    sb     st     vss    vss    sg13_lv_nmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xstb2p    sb     st     vdd    vdd    sg13_lv_pmos w=4.00u l=0.13u ng=2 as=0.580p ad=0.870p ps=4.58u pd=6.87u

* ---------------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------------
* tail: weak, so the input pair runs near weak inversion for gain
xtail     tail   sb     vdd    vdd    sg13_lv_pmos w=1.00u l=0.50u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
* input pair: 12 um2 each for 0.9 mV sigma of the pair, body on tail
xinp      x1     inp    tail   tail   sg13_lv_pmos w=16.0u l=0.75u ng=4 as=3.480p ad=2.320p ps=17.74u pd=11.16u
xinn      x2     inn    tail   tail   sg13_lv_pmos w=16.0u l=0.75u ng=4 as=3.480p ad=2.320p ps=17.74u pd=11.16u
* The NMOS pair is kept weak so that it fires late, once the input pair
* has built up the difference. At 2 um2 and full strength it set 2.3 mV
* of the offset, at 1 um2 and weak it sets 0.55 mV.
xlatp1    o1     o2     x1     vdd    sg13_lv_pmos w=4.00u l=0.50u ng=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u
xlatp2    o2     o1     x2     vdd    sg13_lv_pmos w=4.00u l=0.50u ng=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u
xlatn1    o1     o2     vss    vss    sg13_lv_nmos w=1.00u l=1.00u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xlatn2    o2     o1     vss    vss    sg13_lv_nmos w=1.00u l=1.00u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
* precharge to vss while the strobe is low
xrsx1     x1     sb     vss    vss    sg13_lv_nmos w=0.50u l=0.50u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrsx2     x2     sb     vss    vss    sg13_lv_nmos w=0.50u l=0.50u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrso1     o1     sb     vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrso2     o2     sb     vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------
xsetn     setb   o2     vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsetp     setb   o2     vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xclrn     clrb   o1     vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclrp     clrb   o1     vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqn1      q      setb   qx     vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqn2      qx     qb     vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqp1      q      setb   vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqp2      q      qb     vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqbn1     qb     clrb   qbx    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqbn2     qbx    q      vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqbp1     qb     clrb   vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xqbp2     qb     q      vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cwck2     ck2    vss    1f
cwclkd    clkd   vss    1f
cwclkb    clkb   vss    2f
cwclki    clki   vss    3f
cwenl     enl    vss    1f
cwsb      sb     vss    4f
cwtail    tail   vss    3f
cwx1      x1     vss    2f
cwx2      x2     vss    2f
cwo1      o1     vss    2f
cwo2      o2     vss    2f
cwq       q      vss    2f

.ends comparator
