* ---------------------------------------------------------------------------
* filter_fixture.cir    filter with its source, load and held trim
* ---------------------------------------------------------------------------
* Parameters set by the bench: code (trim), u1v, u2v (setting), amp (input
* peak, differential), tone (Hz).

* ---------------------------------------------------------------------------
* Filter
* ---------------------------------------------------------------------------
xcore   inp inn outp outn clk en t0 t1 t2 t3 t4 load cal_en rst cmp_en cmp
+       u1 u2 vdd 0 kitrac_core
vsup    vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Source: 0.6 V common mode, 100 ohm and 0.5 ns edges per side
* ---------------------------------------------------------------------------
vsig_p  sp 0 dc 0.6 ac 0.5   sin(0.6 {amp/2} {tone} 0 0 0)
vsig_n  sn 0 dc 0.6 ac -0.5  sin(0.6 {-amp/2} {tone} 0 0 0)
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
* Held controls after done
* ---------------------------------------------------------------------------
ven     en     0 {vdd}
vload   load   0 {vdd}
vcal    cal_en 0 0
vrst    rst    0 {vdd}
vcmpen  cmp_en 0 0
vclk    clk    0 0
vu1     u1     0 {u1v*vdd}
vu2     u2     0 {u2v*vdd}
vt0     t0     0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1     t1     0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2     t2     0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3     t3     0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4     t4     0 {vdd*floor(code/16)}
