* ---------------------------------------------------------------------------
* model_blocks.cir    opamp, bank and capacitors for the model
* ---------------------------------------------------------------------------
* Parameters set by the bench: load_r and load_c (opamp load at one unit,
* a side).
.param rl    = {load_r/nu}

* ---------------------------------------------------------------------------
* Opamp into a resistive load
* ---------------------------------------------------------------------------
* The load only holds the operating point. Gain and output admittance are
* both measured into it, so it drops out of the opamp's parameters.
xo      inp inn outp outn vocm ibias en u1 u2 fix vdd 0 opamp
vip     inp     0       dc {vcm} ac 0.5
vin     inn     0       dc {vcm} ac 0.5 180
iout    outn    outp    dc 0 ac 0
rlp     outp    cm      {rl}    noisy=0
rln     outn    cm      {rl}    noisy=0
clp     outp    0       {load_c}
cln     outn    0       {load_c}
rfp     outp    0       {rfix}  noisy=0
rfn     outn    0       {rfix}  noisy=0
cfp     outp    0       {cfix}
cfn     outn    0       {cfix}

* ---------------------------------------------------------------------------
* One bank between two sources at vocm
* ---------------------------------------------------------------------------
vbu1    bu1     0       {vdd*(nu > 1.5)}
vbu2    bu2     0       {vdd*(nu > 3)}
vtn0    tn0     0       {vdd - vdd*(floor(code/1) - 2*floor(code/2))}
vtn1    tn1     0       {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vtn2    tn2     0       {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vtn3    tn3     0       {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vtn4    tn4     0       {vdd - vdd*floor(code/16)}
xbank   ba bb tn0 tn1 tn2 tn3 tn4 bu1 bu2 vdd 0 rbank
vba     ba      0       dc {vcm} ac 0
vbb     bb      0       dc {vcm} ac 0

* ---------------------------------------------------------------------------
* The three integrating capacitors
* ---------------------------------------------------------------------------
vcap    ctop    0       dc {vcm} ac 1
vc1     c1b     0       dc 0
vc2     c2b     0       dc 0
vc3     c3b     0       dc 0
xc1     ctop    c1b     cap_cmim w={side_c1} l={side_c1}
xc2     ctop    c2b     cap_cmim w={side_c2} l={side_c2}
xc3     ctop    c3b     cap_cmim w={side_c3} l={side_c3}
