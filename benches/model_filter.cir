* ---------------------------------------------------------------------------
* model_filter.cir    the filter's model in the filter's fixture
* ---------------------------------------------------------------------------
* Parameters set by the bench: code (trim), bw0v, bw1v (setting), amp1,
* amp2 (peak of each tone, differential), tone1, tone2 (Hz).

* ---------------------------------------------------------------------------
* Model
* ---------------------------------------------------------------------------
nfilter inp inn outp outn bw1 bw0 t4 t3 t2 t1 t0 vdd 0 kitrac
vsup    vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Source: 0.6 V common mode, 100 ohm per side, two tones
* ---------------------------------------------------------------------------
vsig_p  sp  mp 0 ac 0.5   sin(0 {amp1/2} {tone1} 0 0 0)
vtwo_p  mp  0  dc 0.6     sin(0.6 {amp2/2} {tone2} 0 0 0)
vsig_n  sn  mn 0 ac -0.5  sin(0 {-amp1/2} {tone1} 0 0 0)
vtwo_n  mn  0  dc 0.6     sin(0.6 {-amp2/2} {tone2} 0 0 0)
rsrc_p  sp inp 100
rsrc_n  sn inn 100

* ---------------------------------------------------------------------------
* Load: 1 pF and 10 kohm per side
* ---------------------------------------------------------------------------
rload_p outp 0 10k
rload_n outn 0 10k
cload_p outp 0 1p
cload_n outn 0 1p

* ---------------------------------------------------------------------------
* Codes
* ---------------------------------------------------------------------------
vbw0    bw0    0 {bw0v*vdd}
vbw1    bw1    0 {bw1v*vdd}
vt0     t0     0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1     t1     0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2     t2     0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3     t3     0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4     t4     0 {vdd*floor(code/16)}
