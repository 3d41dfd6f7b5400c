opamp_loop
* ---------------------------------------------------------------------
* opamp_loop.sp    opamp loop gains, gain and current per setting
* ---------------------------------------------------------------------
* Only ports are probed, so the deck runs on the extracted opamp_core.

* ---------------------------------------------------------------------
* Settings and integrator values
* ---------------------------------------------------------------------
.param nu    = 1
.param fixon = 0
* trim codes that the calibration finds at tt, slow_cold and fast_hot,
* told apart by the supply, so the bias is the filter's after done
.param code  = {vdd < 1.14 ? 3 : (vdd > 1.26 ? 27 : 15)}
.param r0    = {20k/nu}
.param cf    = 2.4p
.param cvg   = 1.14p
.param cwire = 0.1p
.param vcm   = {0.4*vdd/1.2}
.param vu1   = {vdd*(nu>1.5)}
.param vu2   = {vdd*(nu>3)}
.param vfix  = {vdd*fixon}
.param rfix  = {fixon > 0.5 ? 10k : 1e12}
.param cfix  = {fixon*1p + 1e-18}

* The input resistors return to one source at vcm, so the integrator has no
* differential path at DC and its operating point rests on symmetry.
.subckt integrator vgp vgn outp outn cm
vsrc    src     0       {vcm}
rinp    src     vgp     {r0}
rinn    src     vgn     {r0}
cfp     outp    vgn     {cf}
cfn     outn    vgp     {cf}
* one C1 of bank switch capacitance on each virtual ground
cvgp    vgp     0       {cvg}
cvgn    vgn     0       {cvg}
rl1p    outp    cm      {r0}
rl2p    outp    cm      {r0}
rl1n    outn    cm      {r0}
rl2n    outn    cm      {r0}
cwp     outp    0       {cwire}
cwn     outn    0       {cwire}
* fixed load of OA3
rfp     outp    0       {rfix}
rfn     outn    0       {rfix}
cfxp    outp    0       {cfix}
cfxn    outn    0       {cfix}
.ends

* ---------------------------------------------------------------------
* Bias and shared references
* ---------------------------------------------------------------------
.include $ROOT/cells/gm_bias.spice
vdd     vdd     0       {vdd}
vcm     cm      0       {vcm}
ven     en      0       {vdd}
vload   load    0       {vdd}
vu1     u1      0       {vu1}
vu2     u2      0       {vu2}
vfix    fix     0       {vfix}
vt0     t0      0       {vdd*(floor(code/1) - 2*floor(code/2))}
vt1     t1      0       {vdd*(floor(code/2) - 2*floor(code/4))}
vt2     t2      0       {vdd*(floor(code/4) - 2*floor(code/8))}
vt3     t3      0       {vdd*(floor(code/8) - 2*floor(code/16))}
vt4     t4      0       {vdd*floor(code/16)}
xbias   en t0 t1 t2 t3 t4 load ibds iba ibb ibo vocm vdd 0 gm_bias
vibd    ibd     ibds    dc 0
cvocm   vocm    0       1p

* ---------------------------------------------------------------------
* Differential loop, broken at the opamp inputs
* ---------------------------------------------------------------------
vddd    vddd    0       {vdd}
xd      dinp dinn doutp doutn cm ibd en u1 u2 fix vddd 0 dcm1 dcm1 dcm2 dcm2 opamp_core
xnd     dvgp dvgn doutp doutn cm integrator
vxdp    dinp    dvgp    dc 0 ac 0
vxdn    dinn    dvgn    dc 0 ac 0 180
ixdp    0       dinp    dc 0 ac 0
ixdn    0       dinn    dc 0 ac 0 180

* ---------------------------------------------------------------------
* First-stage common-mode loop, broken at the load gates
* ---------------------------------------------------------------------
vdda    vdda    0       {vdd}
xa      ainp ainn aoutp aoutn cm iba en u1 u2 fix vdda 0 acm1 acm1g acm2 acm2 opamp_core
xna     ainp ainn aoutp aoutn cm integrator
vxa     acm1g   acm1    dc 0 ac 0
ixa     0       acm1g   dc 0 ac 0

* ---------------------------------------------------------------------
* Output common-mode loop, broken at the load gates
* ---------------------------------------------------------------------
vddb    vddb    0       {vdd}
xb      binp binn boutp boutn cm ibb en u1 u2 fix vddb 0 bcm1 bcm1 bcm2 bcm2g opamp_core
xnb     binp binn boutp boutn cm integrator
vxb     bcm2g   bcm2    dc 0 ac 0
ixb     0       bcm2g   dc 0 ac 0

* ---------------------------------------------------------------------
* Open-loop gain into the integrator load
* ---------------------------------------------------------------------
vddo    vddo    0       {vdd}
xo      oinp oinn ooutp ooutn cm ibo en u1 u2 fix vddo 0 ocm1 ocm1 ocm2 ocm2 opamp_core
vop     oinp    0       dc {vcm} ac 0.5
von     oinn    0       dc {vcm} ac 0.5 180
rlo1p   ooutp   cm      {r0}
rlo2p   ooutp   cm      {r0}
rlo1n   ooutn   cm      {r0}
rlo2n   ooutn   cm      {r0}
cwop    ooutp   0       {cf+cwire}
cwon    ooutn   0       {cf+cwire}
rfop    ooutp   0       {rfix}
rfon    ooutn   0       {rfix}

.control
set num_threads=1
set failed = 0

* settings 5, 10 and 20 MHz with the fixed-load unit off, then on
let pmmin = 360
foreach k 1 2 3 4 5 6
  if $k = 1
    set case = 5
    alterparam nu=1
    alterparam fixon=0
  end
  if $k = 2
    set case = 10
    alterparam nu=2
    alterparam fixon=0
  end
  if $k = 3
    set case = 20
    alterparam nu=4
    alterparam fixon=0
  end
  if $k = 4
    set case = fix5
    alterparam nu=1
    alterparam fixon=1
  end
  if $k = 5
    set case = fix10
    alterparam nu=2
    alterparam fixon=1
  end
  if $k = 6
    set case = fix20
    alterparam nu=4
    alterparam fixon=1
  end
  reset

  * operating point
  op
  let ibias = i(vibd)*1e6
  echo "ibias_{$case}_ua = $&ibias"
  let supply = -i(vddd)*1e6
  echo "supply_{$case}_ua = $&supply"
  let ocm = (v(doutp) + v(doutn))/2
  echo "out_cm_{$case}_v = $&ocm"

  * voltage injection
  alter @vxdp[acmag] = 1
  alter @vxdn[acmag] = 1
  alter @vxa[acmag] = 1
  alter @vxb[acmag] = 1
  alter @ixdp[acmag] = 0
  alter @ixdn[acmag] = 0
  alter @ixa[acmag] = 0
  alter @ixb[acmag] = 0
  ac dec 20 100 20g
  set vplot = $curplot

  * current injection
  alter @vxdp[acmag] = 0
  alter @vxdn[acmag] = 0
  alter @vxa[acmag] = 0
  alter @vxb[acmag] = 0
  alter @ixdp[acmag] = 1
  alter @ixdn[acmag] = 1
  alter @ixa[acmag] = 1
  alter @ixb[acmag] = 1
  ac dec 20 100 20g

  * open-loop gain at 100 Hz
  let aol = db(mag({$vplot}.v(ooutp) - {$vplot}.v(ooutn)))
  let a0 = aol[0]
  echo "dc_gain_{$case}_db = $&a0"

  * double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tvd = -({$vplot}.v(dvgp) - {$vplot}.v(dvgn))/({$vplot}.v(dinp) - {$vplot}.v(dinn))
  let ipd = (i(vxdn) - i(vxdp))/2
  let tid = -ipd/(ipd + 1)
  let td = (tvd*tid - 1)/(tvd + tid + 2)
  let tva = -{$vplot}.v(acm1)/{$vplot}.v(acm1g)
  let tia = i(vxa)/(1 - i(vxa))
  let ta = (tva*tia - 1)/(tva + tia + 2)
  let tvb = -{$vplot}.v(bcm2)/{$vplot}.v(bcm2g)
  let tib = i(vxb)/(1 - i(vxb))
  let tb = (tvb*tib - 1)/(tvb + tib + 2)

  * margin at the last fall of the loop gain through 1
  foreach j 1 2 3
    if $j = 1
      set loop = diff
      let tl = td
    end
    if $j = 2
      set loop = cm1
      let tl = ta
    end
    if $j = 3
      set loop = cm2
      let tl = tb
    end
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let fr = real(frequency)
    let hit = -1
    let i = length(tmag) - 2
    while i >= 0
      if tmag[i] >= 1
        if tmag[i+1] < 1
          let hit = i
          break
        end
      end
      let i = i - 1
    end
    if hit >= 0
      let d0 = db(tmag[hit])
      let d1 = db(tmag[hit+1])
      let x = d0/(d0 - d1)
      let fu = fr[hit]*exp(x*ln(fr[hit+1]/fr[hit]))
      let phu = tph[hit] + x*(tph[hit+1] - tph[hit])
      let pm = phu + 180 - 360*floor((phu + 360)/360)
      let fmhz = fu/1e6
      echo "pm_{$loop}_{$case}_deg = $&pm"
      if pm < pmmin
        let pmmin = pm
      end
      if $j = 1
        echo "ugb_{$case}_mhz = $&fmhz"
      else
        echo "ugb_{$loop}_{$case}_mhz = $&fmhz"
      end
    else
      echo "opamp_loop: the $loop loop gain of case $case never falls through 1"
      set failed = 1
    end
  end
end

let pm_min_deg = pmmin
print pm_min_deg

* powered down, with the bias off as well
alter @ven[dc] = 0
op
let supply = -i(vddd)*1e6
echo "supply_off_ua = $&supply"

rusage time

if $failed = 1
  quit 1
end
.endc
.end
