* ---------------------------------------------------------------------------
* opamp_op.cir    drawn opamp alone at OA1's operating point
* ---------------------------------------------------------------------------
* Parameters set by the bench: ibias, r0 (5 MHz), cf, cvg, nu (unit count),
* u1v, u2v (setting), open (first-stage loop open) and drive (cm1g when open).

* ---------------------------------------------------------------------------
* Supply, controls and bias
* ---------------------------------------------------------------------------
vsup    vdd     0       {vdd}
ven     en      0       {vdd}
vu1     u1      0       {u1v*vdd}
vu2     u2      0       {u2v*vdd}
vfix    fix     0       0
ib      ib      0       {ibias}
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
