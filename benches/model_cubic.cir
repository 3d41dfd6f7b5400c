* ---------------------------------------------------------------------------
* model_cubic.cir    opamp HD3 in a lossy integrator at 0.8 Vppd
* ---------------------------------------------------------------------------
* The integrator of opamp_hd3.sp, with the bias after done at the run's
* code. The bench adds the model opamps, one integrator each, on the same
* source. Parameters set by the bench: hd3_r (resistors at one unit),
* hd3_cf, hd3_cvg, hd3_cwire (a side), hd3_peak (differential output peak)
* and ftone.
.param r0    = {hd3_r/nu}
.param wrc   = {6.2832*ftone*r0*hd3_cf}
.param ain   = {hd3_peak/2*sqrt(1 + wrc*wrc)}

vsp     srcp    0       dc {vcm} sin({vcm} {ain} {ftone})
vsn     srcn    0       dc {vcm} sin({vcm} {-ain} {ftone})
xdut    vgp vgn outp outn vocm ibias en u1 u2 fix vdd 0 opamp
rinp    srcp    vgp     {r0}
rinn    srcn    vgn     {r0}
cfp     outp    vgn     {hd3_cf}
cfn     outn    vgp     {hd3_cf}
rdp     outp    vgn     {r0}
rdn     outn    vgp     {r0}
cvgp    vgp     0       {hd3_cvg}
cvgn    vgn     0       {hd3_cvg}
rlp     outp    cm      {r0}
rln     outn    cm      {r0}
cwp     outp    0       {hd3_cwire}
cwn     outn    0       {hd3_cwire}
rfp     outp    0       {rfix}
rfn     outn    0       {rfix}
cfxp    outp    0       {cfix}
cfxn    outn    0       {cfix}
