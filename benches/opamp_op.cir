* ---------------------------------------------------------------------------
* opamp_op.cir    drawn opamp alone at OA1's operating point
* ---------------------------------------------------------------------------
* The bench sets the parameters and includes cells/gm_bias.spice.

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
vsup    vdd     0       {vdd}
ven     en      0       {vdd}
vload   load    0       {vdd}
vu1     u1      0       {u1v*vdd}
vu2     u2      0       {u2v*vdd}
vfix    fix     0       0
vt0     t0      0       {vdd*(floor(code/1) - 2*floor(code/2))}
vt1     t1      0       {vdd*(floor(code/2) - 2*floor(code/4))}
vt2     t2      0       {vdd*(floor(code/4) - 2*floor(code/8))}
vt3     t3      0       {vdd*(floor(code/8) - 2*floor(code/16))}
vt4     t4      0       {vdd*floor(code/16)}

* ---------------------------------------------------------------------------
* Constant-gm bias at the trim code
* ---------------------------------------------------------------------------
* The first output feeds the opamp, and the others run into vdd, each
* through a 0 V source. vocm comes from the source, because R21 and R12
* return to it and would load the bias's own divider, which drives only
* gates in the filter.
xbias   en t0 t1 t2 t3 t4 load bias1 bias2 bias3 bias4 divider vdd 0 gm_bias
vib1    ib      bias1   dc 0
vib2    vdd     bias2   dc 0
vib3    vdd     bias3   dc 0
vib4    vdd     bias4   dc 0
vocm    cm      0       {vdd/3}

* ---------------------------------------------------------------------------
* Opamp in OA1's position
* ---------------------------------------------------------------------------
xdut    vgp vgn outp outn cm ib en u1 u2 fix vdd 0 c1 c1g c2 c2 opamp_core

* Input at the filter's 0.6 V common mode through Rin, damping Rd and C1,
* R21 from OA2's output at vocm, and Rg (2 R0 to ground), which returns
* the virtual ground to vocm. R12 to OA2's virtual ground loads the output.
vsp     sp      0       0.6
vsn     sn      0       0.6
rinp    sp      vgp     {r0/nu}
rinn    sn      vgn     {r0/nu}
rdp     outp    vgn     {r0/nu}
rdn     outn    vgp     {r0/nu}
cfp     outp    vgn     {cf}
cfn     outn    vgp     {cf}
r21p    cm      vgn     {r0/nu}
r21n    cm      vgp     {r0/nu}
rgp     vgp     0       {2*r0/nu}
rgn     vgn     0       {2*r0/nu}
cvgp    vgp     0       {cvg}
cvgn    vgn     0       {cvg}
r12p    outp    cm      {r0/nu}
r12n    outn    cm      {r0/nu}

* ---------------------------------------------------------------------------
* First-stage common-mode loop, closed or open
* ---------------------------------------------------------------------------
* Open, cm1 is held at 0 V, so vhold carries all the current that the
* sense path puts into the cm1 diode, and cm1g is driven. The resistors
* switch the loop through alterparam, so that both cases run in one deck on
* one mismatch draw.
rloop   c1      c1g     {open > 0.5 ? 1e12 : 1}
vhold   c1      hold    dc 0
rhold   hold    0       {open > 0.5 ? 1 : 1e12}
vdrive  drive   0       dc {drive}
rdrive  drive   c1g     {open > 0.5 ? 1 : 1e12}
