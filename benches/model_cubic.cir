* ---------------------------------------------------------------------------
* model_cubic.cir    opamp HD3 in a lossy integrator at 0.8 Vppd
* ---------------------------------------------------------------------------
* The integrator of opamp_hd3.sp, with the bias after done at the run's
* code. The bench adds the model opamps, one integrator each, on the same
* source.
.param r0    = {20k/nu}
.param cf    = 2.4p
.param cvg   = 1.14p
.param cwire = 0.1p
.param ftone = {5e6*nu/3}
.param wrc   = {6.2832*ftone*r0*cf}
.param ain   = {0.2*sqrt(1 + wrc*wrc)}

vsp     srcp    0       dc {vcm} sin({vcm} {ain} {ftone})
vsn     srcn    0       dc {vcm} sin({vcm} {-ain} {ftone})
xdut    vgp vgn outp outn vocm ibias en u1 u2 fix vdd 0 opamp
rinp    srcp    vgp     {r0}
rinn    srcn    vgn     {r0}
cfp     outp    vgn     {cf}
cfn     outn    vgp     {cf}
rdp     outp    vgn     {r0}
rdn     outn    vgp     {r0}
cvgp    vgp     0       {cvg}
cvgn    vgn     0       {cvg}
rlp     outp    cm      {r0}
rln     outn    cm      {r0}
cwp     outp    0       {cwire}
cwn     outn    0       {cwire}
rfp     outp    0       {rfix}
rfn     outn    0       {rfix}
cfxp    outp    0       {cfix}
cfxn    outn    0       {cfix}
