opamp_hd3
* ---------------------------------------------------------------------
* opamp_hd3.sp    opamp HD3 in a lossy integrator at 0.8 Vppd
* ---------------------------------------------------------------------

.include $ROOT/cells/opamp.spice

* ---------------------------------------------------------------------
* Settings and integrator values
* ---------------------------------------------------------------------
.param nu    = 1
.param fixon = 0
.param r0    = {14.29k/nu}
.param cf    = 3.36p
.param cvg   = 1.596p
.param cwire = 0.1p
.param vcm   = {0.4*vdd/1.2}
.param vu1   = {vdd*(nu>1.5)}
.param vu2   = {vdd*(nu>3)}
.param vfix  = {vdd*fixon}
.param rfix  = {fixon > 0.5 ? 10k : 1e12}
.param cfix  = {fixon*1p + 1e-18}

* tone at a third of the cutoff, sized for 0.8 Vppd at the output
.param ftone = {5e6*nu/3}
.param wrc   = {6.2832*ftone*r0*cf}
.param ain   = {0.2*sqrt(1 + wrc*wrc)}

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------
* Lossy integrator
* ---------------------------------------------------------------------
vdd     vdd     0       {vdd}
ib      ib      0       28u
vcm     cm      0       {vcm}
ven     en      0       {vdd}
vu1     u1      0       {vu1}
vu2     u2      0       {vu2}
vfix    fix     0       {vfix}
xdut    vgp vgn outp outn cm ib en u1 u2 fix vdd 0 opamp

vsp     srcp    0       dc {vcm} sin({vcm} {ain} {ftone})
vsn     srcn    0       dc {vcm} sin({vcm} {-ain} {ftone})
rinp    srcp    vgp     {r0}
rinn    srcn    vgn     {r0}
cfp     outp    vgn     {cf}
cfn     outn    vgp     {cf}
rdp     outp    vgn     {r0}
rdn     outn    vgp     {r0}
* one C1 of bank switch capacitance on each virtual ground
cvgp    vgp     0       {cvg}
cvgn    vgn     0       {cvg}
rlp     outp    cm      {r0}
rln     outn    cm      {r0}
cwp     outp    0       {cwire}
cwn     outn    0       {cwire}
* fixed load of OA3
rfp     outp    0       {rfix}
rfn     outn    0       {rfix}
cfxp    outp    0       {cfix}
cfxn    outn    0       {cfix}

.control
set num_threads=1
set failed = 0

* settings 5 and 20 MHz, then 5 MHz with the fixed-load unit on
foreach k 1 2 3
  if $k = 1
    set case = 5
    let f0 = 5e6/3
    alterparam nu=1
    alterparam fixon=0
  end
  if $k = 2
    set case = 20
    let f0 = 20e6/3
    alterparam nu=4
    alterparam fixon=0
  end
  if $k = 3
    set case = fix
    let f0 = 5e6/3
    alterparam nu=1
    alterparam fixon=1
  end
  rusage totiter
  reset

  * eight periods, the last four analysed
  let period = 1/f0
  let tstop = 8*period
  let tstart = 4*period
  let tstep = period/400
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(outp) v(outn)

  * Fourier coefficients of the differential output
  let vd = v(outp) - v(outn)
  let w = 2*pi*f0*time
  let c1 = 2*mean(vd*cos(w))
  let s1 = 2*mean(vd*sin(w))
  let c3 = 2*mean(vd*cos(3*w))
  let s3 = 2*mean(vd*sin(3*w))
  let h1 = sqrt(c1*c1 + s1*s1)
  let h3 = sqrt(c3*c3 + s3*s3)
  if h1 > 0.1
    let hd3 = 20*log10(h3/h1)
    let vppd = 2*h1
    echo "out_vppd_{$case}_v = $&vppd"
    echo "hd3_{$case}_dbc = $&hd3"
  else
    echo "opamp_hd3: no output tone in case $case"
    set failed = 1
  end
end
rusage totiter

if $failed = 1
  quit 1
end
.endc
.end
