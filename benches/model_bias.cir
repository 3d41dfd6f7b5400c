* ---------------------------------------------------------------------------
* model_bias.cir    bias of the model's block decks
* ---------------------------------------------------------------------------
* Parameters set by the bench: code (trim), fixed_r and fixed_c (OA3's
* fixed load, a side).
.param nu    = 1
.param fixon = 0
.param vcm   = {0.4*vdd/1.2}
.param rfix  = {fixon > 0.5 ? fixed_r : 1e12}
.param cfix  = {fixon*fixed_c + 1e-18}

* ---------------------------------------------------------------------------
* Bias after done at the run's code
* ---------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcm     cm      0       {vcm}
ven     en      0       {vdd}
vload   load    0       {vdd}
vu1     u1      0       {vdd*(nu > 1.5)}
vu2     u2      0       {vdd*(nu > 3)}
vfix    fix     0       {vdd*fixon}
vt0     t0      0       {vdd*(floor(code/1) - 2*floor(code/2))}
vt1     t1      0       {vdd*(floor(code/2) - 2*floor(code/4))}
vt2     t2      0       {vdd*(floor(code/4) - 2*floor(code/8))}
vt3     t3      0       {vdd*(floor(code/8) - 2*floor(code/16))}
vt4     t4      0       {vdd*floor(code/16)}
xbias   en t0 t1 t2 t3 t4 load ibias vdd vdd vdd vocm vdd 0 gm_bias
cvocm   vocm    0       1p

