* ---------------------------------------------------------------------
* replica_front.spice    replica divider, reset switches and reset flop
* ---------------------------------------------------------------------
* The integrating capacitors hang between the ramp nodes (rampp, rampn)
* and the opamp inputs. During reset the opamp runs as a follower through
* the feedback gates and the ramp nodes are held at the divider taps, so
* each capacitor stores the threshold less the opamp offset. The output
* gates then close the loop for the ramp, and the offset cancels at the
* ramp nodes, which the comparator senses. The resistance of the output
* gates carries no current at the sensing point and drops out.

.subckt replica_front clk rst cal_en hi lo outp outn inp inn rampp rampn vdd vss

* ---------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------
* Input and threshold both come from hi and lo, so their ratio is one
* whatever the divider ratio. The taps only set the common mode (vdd/3).
xcalenn   calenb cal_en vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcalenp   calenb cal_en vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
* top switch: 0.14 kohm, off leaves both taps at vss and the strings idle
xdivsw    dtop   calenb vdd    vdd    sg13_lv_pmos w=11.2u l=0.13u ng=2 as=3.248p ad=1.624p ps=14.22u pd=7.22u
* six 2.9 kohm units: hi is 3 units over vss, lo is 1 unit
xdiv1     dtop   d1     vss    rppd   w=1.4u l=13u b=0
xdiv2     d1     d2     vss    rppd   w=1.4u l=13u b=0
xdiv3     d2     hi     vss    rppd   w=1.4u l=13u b=0
xdiv4     hi     d4     vss    rppd   w=1.4u l=13u b=0
xdiv5     d4     lo     vss    rppd   w=1.4u l=13u b=0
xdiv6     lo     vss    vss    rppd   w=1.4u l=13u b=0

* ---------------------------------------------------------------------
* Reset flop, rising edge
* ---------------------------------------------------------------------
xckbn     ckb    clk    vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xckbp     ckb    clk    vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xckn      ck     ckb    vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xckp      ck     ckb    vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u

* master, open while clk is low
xm1n      m1     ckb    rst    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm1p      m1     ck     rst    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xm2n      m2     m1     vss    vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2p      m2     m1     vdd    vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xm3n      m3     m2     vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xm3p      m3     m2     vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm4n      m1     ck     m3     vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xm4p      m1     ckb    m3     vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* slave, open while clk is high
xs1n      s1     ck     m2     vss    sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs1p      s1     ckb    m2     vdd    sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xs2n      held   s1     vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xs2p      held   s1     vdd    vdd    sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xs3n      s3     held   vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs3p      s3     held   vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs4n      s1     ckb    s3     vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xs4p      s1     ck     s3     vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---------------------------------------------------------------------
* Non-overlapping phases
* ---------------------------------------------------------------------
* The feedback and tap gates open on the flop edge itself, which starts
* the ramp. The output gates close four inverters later, so the opamp
* never drives a ramp node that a tap still holds.
xd1n      hd1    held   vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd1p      hd1    held   vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xd2n      hd2    hd1    vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd2p      hd2    hd1    vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xd3n      hd3    hd2    vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd3p      hd3    hd2    vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xd4n      hd4    hd3    vss    vss    sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd4p      hd4    hd3    vdd    vdd    sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* reset phase: nand of held and its delay, then an inverter
xrna      resb   held   rx     vss    sg13_lv_nmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xrnb      rx     hd4    vss    vss    sg13_lv_nmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xrpa      resb   held   vdd    vdd    sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xrpb      resb   hd4    vdd    vdd    sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xresn     res    resb   vss    vss    sg13_lv_nmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
xresp     res    resb   vdd    vdd    sg13_lv_pmos w=4.00u l=0.13u ng=2 as=0.580p ad=0.870p ps=4.58u pd=6.87u

* ramp phase: nor of held and its delay, then an inverter
xgpa      gx     held   vdd    vdd    sg13_lv_pmos w=4.00u l=0.13u ng=2 as=0.580p ad=0.870p ps=4.58u pd=6.87u
xgpb      ramp   hd4    gx     vdd    sg13_lv_pmos w=4.00u l=0.13u ng=2 as=0.580p ad=0.870p ps=4.58u pd=6.87u
xgna      ramp   held   vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xgnb      ramp   hd4    vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xrampn    rampb  ramp   vss    vss    sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u
xrampp    rampb  ramp   vdd    vdd    sg13_lv_pmos w=2.00u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u

* ---------------------------------------------------------------------
* Transmission gates
* ---------------------------------------------------------------------
* feedback gates: small, because their charge lands on the capacitors
xfpn      outp   res    inn    vss    sg13_lv_nmos w=1.40u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u
xfpp      outp   resb   inn    vdd    sg13_lv_pmos w=2.80u l=0.13u ng=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u
xfnn      outn   res    inp    vss    sg13_lv_nmos w=1.40u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u
xfnp      outn   resb   inp    vdd    sg13_lv_pmos w=2.80u l=0.13u ng=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u

* Bypass capacitors across the feedback gates. In reset the gate
* resistance and the opamp's input capacitance made a pole inside the
* follower loop (32 degrees with the extracted opamp). The bypass holds
* the loop at higher frequencies and, being parallel to the integrating
* capacitor in the ramp, moves no charge at the crossing.
xcbp      outp   inn    cap_cmim w=21.53u l=21.53u   $ 0.7 pF, a fifth of the integrating capacitor
xcbn      outn   inp    cap_cmim w=21.53u l=21.53u

* Tap gates. The hi tap sits at vdd/2, where neither device of a plain
* gate has overdrive at slow_cold (46 kohm for 2/4 um). Wide devices with
* the PMOS well on the tap give 2.1 kohm there and settle the 0.4 V step of
* the reset in its two clocks.
xtpn      rampp  res    lo     vss    sg13_lv_nmos w=5.60u l=0.13u ng=2 as=1.218p ad=0.812p ps=9.62u pd=6.41u
xtpp      rampp  resb   lo     vdd    sg13_lv_pmos w=5.60u l=0.13u ng=2 as=1.218p ad=0.812p ps=9.62u pd=6.41u
xtnn      rampn  res    hi     vss    sg13_lv_nmos w=11.2u l=0.13u ng=4 as=2.436p ad=1.624p ps=15.62u pd=10.02u
xtnp      rampn  resb   hi     hi     sg13_lv_pmos w=22.4u l=0.30u ng=4 as=4.872p ad=3.248p ps=24.84u pd=15.62u

* output gates: the capacitor current crosses them, wells on the ramp nodes
xopn      outp   ramp   rampp  vss    sg13_lv_nmos w=11.2u l=0.13u ng=4 as=2.436p ad=1.624p ps=15.62u pd=10.02u
xopp      outp   rampb  rampp  rampp  sg13_lv_pmos w=22.4u l=0.30u ng=4 as=4.872p ad=3.248p ps=24.84u pd=15.62u
xonn      outn   ramp   rampn  vss    sg13_lv_nmos w=11.2u l=0.13u ng=4 as=2.436p ad=1.624p ps=15.62u pd=10.02u
xonp      outn   rampb  rampn  rampn  sg13_lv_pmos w=22.4u l=0.30u ng=4 as=4.872p ad=3.248p ps=24.84u pd=15.62u

* ---------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------
cwhi      hi     vss    5f
cwlo      lo     vss    5f
cwck      ck     vss    2f
cwckb     ckb    vss    2f
cwheld    held   vss    2f
cwres     res    vss    5f
cwresb    resb   vss    5f
cwramp    ramp   vss    5f
cwrampb   rampb  vss    5f
cwrampp   rampp  vss    5f
cwrampn   rampn  vss    5f

.ends replica_front
