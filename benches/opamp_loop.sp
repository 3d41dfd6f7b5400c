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
* code and cbank are set by the control block from the reference
* branches and the bank below
.param code  = 16
.param cbank = 0
.param r0    = {20k/nu}
* The integrator stands where the opamp stands in the filter: OA1's C1,
* with four banks' trim strings and 20 fF of wire on each virtual ground,
* or, with the fixed-load unit on, OA3's C3 with one bank and 10 fF.
.include $ROOT/cells/kitrac_core.spice
.param side  = {fixon > 0.5 ? side_c3 : side_c1}
.param nbank = {fixon > 0.5 ? 1 : 4}
.param cvg   = {nbank*cbank + (fixon > 0.5 ? 10f : 20f)}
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
xcfp    outp    vgn     cap_cmim w={side} l={side}
xcfn    outn    vgp     cap_cmim w={side} l={side}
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
* Reference branches and capacitor for the ideal code
* ---------------------------------------------------------------------
* As in the calibration deck: one unit branch at code 0 and one at code
* 31, both 25 mV above vdd/3, and a square of the replica's capacitor.
.include $ROOT/cells/rbranch.spice
vrefb   refb    0       {vdd/3}
vref0   ref0    0       {vdd/3+0.025}
vref31  ref31   0       {vdd/3+0.025}
xref0   ref0    refb    vdd vdd vdd vdd vdd vdd 0 rbranch
xref31  ref31   refb    0 0 0 0 0 vdd 0 rbranch
vcref   cref    0       dc 0 ac 0
xcref   cref    0       cap_cmim w=40.77u l=40.77u

* ---------------------------------------------------------------------
* One bank at the code, for the virtual-ground load
* ---------------------------------------------------------------------
.include $ROOT/cells/rbank.spice
vtn0    tn0     0       {vdd - vdd*(floor(code/1) - 2*floor(code/2))}
vtn1    tn1     0       {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vtn2    tn2     0       {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vtn3    tn3     0       {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vtn4    tn4     0       {vdd - vdd*floor(code/16)}
xbank   ba bb tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
vba     ba      0       dc {vcm} ac 0
vbb     bb      0       dc {vcm} ac 0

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
xcfop   ooutp   0       cap_cmim w={side} l={side}
xcfon   ooutn   0       cap_cmim w={side} l={side}
cwop    ooutp   0       {cwire}
cwon    ooutn   0       {cwire}
rfop    ooutp   0       {rfix}
rfon    ooutn   0       {rfix}

.control
set num_threads=1
set failed = 0

* Vectors made before the first analysis live in the constants plot and
* survive the plots that each analysis opens, so results kept across
* analyses are declared here.
let pmmin      = 360
let r_code0    = 0
let r_code31   = 0
let cap_pf     = 0
let ideal_code = 0
let bias_code  = 0
let cb_1       = 0
let cb_2       = 0
let cb_4       = 0

* ---------------------------------------------------------------------
* Bias code at this corner
* ---------------------------------------------------------------------
* ideal code of the search: four branches on the replica's capacitor
* give 200 ns, on the line between codes 0 and 31
op
let r_code0  = -0.025/i(vref0)
let r_code31 = -0.025/i(vref31)
alter @vcref[acmag] = 1
ac lin 1 1meg 1meg
let cap_pf = -imag(i(vcref))/(2*pi*1e6)*1e12
let r_target   = 200e-9/(4*cap_pf*1e-12)
let ideal_code = 31*(r_target - r_code0)/(r_code31 - r_code0)
let bias_code  = floor(ideal_code + 0.5)
if bias_code < 0
  let bias_code = 0
end
if bias_code > 31
  let bias_code = 31
end
echo "cap_pf = $&cap_pf"
let r0_kohm  = r_code0/1e3
let r31_kohm = r_code31/1e3
echo "r_code0_kohm = $&r0_kohm"
echo "r_code31_kohm = $&r31_kohm"
echo "ideal_code = $&ideal_code"
echo "bias_code = $&bias_code"
if r_code31 <= r_code0
  echo "opamp_loop: the code 31 branch is not above the code 0 branch"
  set failed = 1
end
if cap_pf <= 0
  echo "opamp_loop: the reference capacitor is not positive"
  set failed = 1
end
alterparam code=$&bias_code

* ---------------------------------------------------------------------
* Virtual-ground load per setting
* ---------------------------------------------------------------------
* b-end capacitance of one bank at the code: its admittance at b less
* the part that crosses to a, at 10 MHz as the model bench takes it
foreach n 1 2 4
  alterparam nu=$n
  rusage totiter
  reset
  alter @vbb[acmag] = 1
  ac lin 1 10meg 10meg
  let cross = imag(i(vba))/(2*pi*10e6)
  let cb_{$n} = -imag(i(vbb))/(2*pi*10e6) - cross
  let cbank_ff = cb_{$n}*1e15
  echo "cbank_{$n}_ff = $&cbank_ff"
  if cbank_ff <= 0
    echo "opamp_loop: the bank's b-end capacitance is not positive at $n units"
    set failed = 1
  end
end

* ---------------------------------------------------------------------
* Loops per setting
* ---------------------------------------------------------------------
* settings 5, 10 and 20 MHz with the fixed-load unit off, then on
foreach k 1 2 3 4 5 6
  if $k = 1
    set case = 5
    alterparam nu=1
    alterparam fixon=0
    alterparam cbank=$&cb_1
  end
  if $k = 2
    set case = 10
    alterparam nu=2
    alterparam fixon=0
    alterparam cbank=$&cb_2
  end
  if $k = 3
    set case = 20
    alterparam nu=4
    alterparam fixon=0
    alterparam cbank=$&cb_4
  end
  if $k = 4
    set case = fix5
    alterparam nu=1
    alterparam fixon=1
    alterparam cbank=$&cb_1
  end
  if $k = 5
    set case = fix10
    alterparam nu=2
    alterparam fixon=1
    alterparam cbank=$&cb_2
  end
  if $k = 6
    set case = fix20
    alterparam nu=4
    alterparam fixon=1
    alterparam cbank=$&cb_4
  end
  rusage totiter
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

  * Least margin over every fall of |T| through 1: the angle between T
  * and -1, with the angle carried across each step by the phase of the
  * ratio of its ends. ugb is the last fall. The integrator's differential
  * loop has no feedback at DC, so its |T| rises from below 1 at 100 Hz;
  * the sign of every loop is checked at its largest |T| instead.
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
    let fr = real(frequency)
    let pml = 360
    let falls = 0
    let peak = 0
    let i = 0
    while i < length(tmag) - 1
      if tmag[i] > tmag[peak]
        let peak = i
      end
      if tmag[i] >= 1
        if tmag[i+1] < 1
          let d0 = db(tmag[i])
          let d1 = db(tmag[i+1])
          let x = d0/(d0 - d1)
          let fu = fr[i]*exp(x*ln(fr[i+1]/fr[i]))
          let angle = 180/pi*(ph(tl[i]) + x*ph(tl[i+1]/tl[i]))
          let pm = 180 - abs(angle - 360*floor((angle + 180)/360))
          if pm < pml
            let pml = pm
          end
          let falls = falls + 1
        end
      end
      let i = i + 1
    end
    if real(tl[peak]) <= 0
      echo "opamp_loop: the $loop loop of case $case is not negative feedback at its largest gain"
      set failed = 1
    end
    if falls > 0
      let fmhz = fu/1e6
      echo "pm_{$loop}_{$case}_deg = $&pml"
      echo "falls_{$loop}_{$case} = $&falls"
      if $j = 1
        echo "ugb_{$case}_mhz = $&fmhz"
      else
        echo "ugb_{$loop}_{$case}_mhz = $&fmhz"
      end
      if pml < pmmin
        let pmmin = pml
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

rusage totiter
rusage time

if $failed = 1
  quit 1
end
.endc
.end
