opamp_loop
* ---------------------------------------------------------------------
* opamp_loop.sp    opamp loop gains in the three filter positions
* ---------------------------------------------------------------------
* Only ports are probed, so the deck runs on the extracted opamp_core.

.include $ROOT/cells/kitrac_core.spice
.include $ROOT/cells/gm_bias.spice
.include $ROOT/cells/rbank.spice
.include $ROOT/cells/rbranch.spice

* ---------------------------------------------------------------------
* Setting and code
* ---------------------------------------------------------------------
.param nu    = 1
.param code  = 16
.param vcm   = {vdd/3}
.param vu1   = {vdd*(nu>1.5)}
.param vu2   = {vdd*(nu>3)}

* ---------------------------------------------------------------------
* Supply, controls and bias
* ---------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vload   load    0       {vdd}
vu1     u1      0       {vu1}
vu2     u2      0       {vu2}
vt0     t0      0       {vdd*(floor(code/1) - 2*floor(code/2))}
vt1     t1      0       {vdd*(floor(code/2) - 2*floor(code/4))}
vt2     t2      0       {vdd*(floor(code/4) - 2*floor(code/8))}
vt3     t3      0       {vdd*(floor(code/8) - 2*floor(code/16))}
vt4     t4      0       {vdd*floor(code/16)}
vtn0    tn0     0       {vdd - vdd*(floor(code/1) - 2*floor(code/2))}
vtn1    tn1     0       {vdd - vdd*(floor(code/2) - 2*floor(code/4))}
vtn2    tn2     0       {vdd - vdd*(floor(code/4) - 2*floor(code/8))}
vtn3    tn3     0       {vdd - vdd*(floor(code/8) - 2*floor(code/16))}
vtn4    tn4     0       {vdd - vdd*floor(code/16)}

* The fourth output feeds the replica's opamp, which is not here.
xbias   en t0 t1 t2 t3 t4 load bias1 bias2 bias3 vdd vocm vdd 0 gm_bias
vib1    ib1     bias1   dc 0
vib2    ib2     bias2   dc 0
vib3    ib3     bias3   dc 0

* The outputs of the neighbouring opamps and their virtual grounds are
* held at vocm, and the filter input at its 0.6 V common mode.
vcm     cm      0       {vcm}
vsp     sp      0       0.6
vsn     sn      0       0.6
rsrc_p  sp      inp     100
rsrc_n  sn      inn     100

* ---------------------------------------------------------------------
* Reference branches and capacitor for the ideal code
* ---------------------------------------------------------------------
* As in the calibration deck: one unit branch at code 0 and one at code
* 31, both 25 mV above vdd/3, and a square of the replica's capacitor.
vrefb   refb    0       {vdd/3}
vref0   ref0    0       {vdd/3+0.025}
vref31  ref31   0       {vdd/3+0.025}
xref0   ref0    refb    vdd vdd vdd vdd vdd vdd 0 rbranch
xref31  ref31   refb    0 0 0 0 0 vdd 0 rbranch
vcref   cref    0       dc 0 ac 0
xcref   cref    0       cap_cmim w=48.24u l=48.24u

* ---------------------------------------------------------------------
* OA1: input, damping, feedback from OA2, return to ground
* ---------------------------------------------------------------------
* Each opamp has its differential loop broken at its inputs and its
* common-mode loops at the load gates, each with a voltage and a
* current injection.
vdd1    vdd1    0       {vdd}
xoa1    i1p i1n o1p o1n cm ib1 en u1 u2 0 vdd1 0 a1 a1g b1 b1g opamp_core
vxdp1   i1p     g1p     dc 0 ac 0
vxdn1   i1n     g1n     dc 0 ac 0 180
ixdp1   0       i1p     dc 0 ac 0
ixdn1   0       i1n     dc 0 ac 0 180
vxa1    a1g     a1      dc 0 ac 0
ixa1    0       a1g     dc 0 ac 0
vxb1    b1g     b1      dc 0 ac 0
ixb1    0       b1g     dc 0 ac 0

x1rin_p   inp  g1p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rin_n   inn  g1n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rd_p    o1p  g1n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rd_n    o1n  g1p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1r21_p   cm   g1n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1r21_n   cm   g1p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rg1_p   gmp  g1p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rg2_p   0    gmp  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rg1_n   gmn  g1n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1rg2_n   0    gmn  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1c1_p    o1p  g1n  cap_cmim w={side_c1} l={side_c1}
x1c1_n    o1n  g1p  cap_cmim w={side_c1} l={side_c1}
x1r12_p   o1p  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x1r12_n   o1n  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
c1w_gp    g1p  0    20f
c1w_gn    g1n  0    20f
c1w_op    o1p  0    25f
c1w_on    o1n  0    25f

* ---------------------------------------------------------------------
* OA2: from OA1 and OA3
* ---------------------------------------------------------------------
vdd2    vdd2    0       {vdd}
xoa2    i2p i2n o2p o2n cm ib2 en u1 u2 0 vdd2 0 a2 a2g b2 b2g opamp_core
vxdp2   i2p     g2p     dc 0 ac 0
vxdn2   i2n     g2n     dc 0 ac 0 180
ixdp2   0       i2p     dc 0 ac 0
ixdn2   0       i2n     dc 0 ac 0 180
vxa2    a2g     a2      dc 0 ac 0
ixa2    0       a2g     dc 0 ac 0
vxb2    b2g     b2      dc 0 ac 0
ixb2    0       b2g     dc 0 ac 0

x2r12_p   cm   g2p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2r12_n   cm   g2n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2r32_p   cm   g2n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2r32_n   cm   g2p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2c2_p    o2p  g2n  cap_cmim w={side_c2} l={side_c2}
x2c2_n    o2n  g2p  cap_cmim w={side_c2} l={side_c2}
x2r21_p   o2p  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2r21_n   o2n  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2r23_p   o2p  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x2r23_n   o2n  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
c2w_gp    g2p  0    15f
c2w_gn    g2n  0    15f
c2w_op    o2p  0    25f
c2w_on    o2n  0    25f

* ---------------------------------------------------------------------
* OA3: output integrator, fixed-load unit strapped on
* ---------------------------------------------------------------------
vdd3    vdd3    0       {vdd}
xoa3    i3p i3n o3p o3n cm ib3 en u1 u2 vdd3 vdd3 0 a3 a3g b3 b3g opamp_core
vxdp3   i3p     g3p     dc 0 ac 0
vxdn3   i3n     g3n     dc 0 ac 0 180
ixdp3   0       i3p     dc 0 ac 0
ixdn3   0       i3n     dc 0 ac 0 180
vxa3    a3g     a3      dc 0 ac 0
ixa3    0       a3g     dc 0 ac 0
vxb3    b3g     b3      dc 0 ac 0
ixb3    0       b3g     dc 0 ac 0

x3r23_p   cm   g3p  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x3r23_n   cm   g3n  tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x3c3_p    o3p  g3n  cap_cmim w={side_c3} l={side_c3}
x3c3_n    o3n  g3p  cap_cmim w={side_c3} l={side_c3}
x3r32_p   o3p  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
x3r32_n   o3n  cm   tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank
c3w_gp    g3p  0    10f
c3w_gn    g3n  0    10f
c3w_op    o3p  0    40f
c3w_on    o3n  0    40f
r3l_p     o3p  0    10k
r3l_n     o3n  0    10k
c3l_p     o3p  0    1p
c3l_n     o3n  0    1p

* Newton from the initial guess never converges on this circuit and gmin
* stepping always does, so every operating point starts with the latter.
.options noopiter

.save i(vref0) i(vref31) i(vcref) i(vib1) i(vdd1) i(vdd2) i(vdd3)
.save v(i1p) v(i1n) v(g1p) v(g1n) v(o1p) v(o1n) v(a1) v(a1g) v(b1) v(b1g)
.save v(i2p) v(i2n) v(g2p) v(g2n) v(o2p) v(o2n) v(a2) v(a2g) v(b2) v(b2g)
.save v(i3p) v(i3n) v(g3p) v(g3n) v(o3p) v(o3n) v(a3) v(a3g) v(b3) v(b3g)
.save i(vxdp1) i(vxdn1) i(vxa1) i(vxb1)
.save i(vxdp2) i(vxdn2) i(vxa2) i(vxb2)
.save i(vxdp3) i(vxdn3) i(vxa3) i(vxb3)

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
let code_low   = 0
let code_high  = 0
let code_run   = 0
let nu_run     = 1

* ---------------------------------------------------------------------
* Powered down and codes at this corner
* ---------------------------------------------------------------------
* With en low the opamps and the bias are off, which gives the supply
* when powered down and a quick operating point for the references.
alter @ven[dc] = 0
op
foreach p 1 2 3
  let supply = -i(vdd{$p})*1e6
  echo "supply_off_oa{$p}_ua = $&supply"
end

* ideal code of the search: four branches on the replica's capacitor
* give 200 ns, on the line between codes 0 and 31
let r_code0  = -0.025/i(vref0)
let r_code31 = -0.025/i(vref31)
alter @vcref[acmag] = 1
ac lin 1 1meg 1meg
let cap_pf     = -imag(i(vcref))/(2*pi*1e6)*1e12
let r_target   = 200e-9/(4*cap_pf*1e-12)
let ideal_code = 31*(r_target - r_code0)/(r_code31 - r_code0)
let code_low   = floor(ideal_code + 0.5)
let code_high  = code_low + 2
let r0_kohm    = r_code0/1e3
let r31_kohm   = r_code31/1e3
echo "cap_pf = $&cap_pf"
echo "r_code0_kohm = $&r0_kohm"
echo "r_code31_kohm = $&r31_kohm"
echo "ideal_code = $&ideal_code"
echo "code_ideal = $&code_low"
echo "code_plus2 = $&code_high"
if r_code31 <= r_code0
  echo "opamp_loop: the code 31 branch is not above the code 0 branch"
  set failed = 1
end
if cap_pf <= 0
  echo "opamp_loop: the reference capacitor is not positive"
  set failed = 1
end

* The search ends up to 1.8 step above the ideal code, so the loops run
* at the ideal code and two steps above it. A code outside 0 to 31 is
* not clamped: the trim range then misses this corner.
if code_low < 0 | code_high > 31
  echo "opamp_loop: code $&code_low or $&code_high is outside 0 to 31"
  rusage totiter
  quit 1
end

* ---------------------------------------------------------------------
* Loops per setting and code
* ---------------------------------------------------------------------
set shown = 0

foreach mhz 5 10 20
  foreach plus 0 2
    let nu_run   = $mhz/5
    let code_run = code_low + $plus
    alterparam nu=$&nu_run
    alterparam code=$&code_run
    rusage totiter
    reset
    if $plus = 0
      set case = "{$mhz}mhz_ideal"
    else
      set case = "{$mhz}mhz_plus2"
    end

    * operating point at the ideal code
    if $plus = 0
      op
      let ibias = i(vib1)*1e6
      echo "ibias_{$mhz}mhz_ua = $&ibias"
      foreach p 1 2 3
        let supply = -i(vdd{$p})*1e6
        let ocm    = (v(o{$p}p) + v(o{$p}n))/2
        let odm    = (v(o{$p}p) - v(o{$p}n))*1e3
        echo "supply_oa{$p}_{$mhz}mhz_ua = $&supply"
        echo "out_cm_oa{$p}_{$mhz}mhz_v = $&ocm"
        echo "out_dm_oa{$p}_{$mhz}mhz_mv = $&odm"
      end
    end

    * One loop of every opamp at a time, since the opamps are apart but
    * the loops of one opamp are not. Each sweep solves its own operating
    * point, which costs more than its points, so one sweep of 10 points
    * a decade is taken. At tt it reads every margin within 0.2 deg of a
    * sweep of 40 points a decade.
    foreach j 1 2 3
      if $j = 1
        set loop = diff
        set sources = ( xdp xdn )
      end
      if $j = 2
        set loop = cm1
        set sources = ( xa )
      end
      if $j = 3
        set loop = cm2
        set sources = ( xb )
      end
      foreach p 1 2 3
        foreach s $sources
          alter @v{$s}{$p}[acmag] = 1
        end
      end
      ac dec 10 1k 20g
      set vplot_{$loop} = $curplot
      foreach p 1 2 3
        foreach s $sources
          alter @v{$s}{$p}[acmag] = 0
          alter @i{$s}{$p}[acmag] = 1
        end
      end
      ac dec 10 1k 20g
      set iplot_{$loop} = $curplot
      foreach p 1 2 3
        foreach s $sources
          alter @i{$s}{$p}[acmag] = 0
        end
      end
    end

    * double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
    foreach p 1 2 3
      let tv = -({$vplot_diff}.v(g{$p}p) - {$vplot_diff}.v(g{$p}n))/({$vplot_diff}.v(i{$p}p) - {$vplot_diff}.v(i{$p}n))
      let ip = ({$iplot_diff}.i(vxdn{$p}) - {$iplot_diff}.i(vxdp{$p}))/2
      let ti = -ip/(ip + 1)
      let t_diff_oa{$p} = (tv*ti - 1)/(tv + ti + 2)
      let tv = -{$vplot_cm1}.v(a{$p})/{$vplot_cm1}.v(a{$p}g)
      let ip = {$iplot_cm1}.i(vxa{$p})
      let ti = ip/(1 - ip)
      let t_cm1_oa{$p} = (tv*ti - 1)/(tv + ti + 2)
      let tv = -{$vplot_cm2}.v(b{$p})/{$vplot_cm2}.v(b{$p}g)
      let ip = {$iplot_cm2}.i(vxb{$p})
      let ti = ip/(1 - ip)
      let t_cm2_oa{$p} = (tv*ti - 1)/(tv + ti + 2)

      * open-loop gain into the position's load at 1 kHz
      let aol = mag({$vplot_diff}.v(o{$p}p) - {$vplot_diff}.v(o{$p}n))/mag({$vplot_diff}.v(i{$p}p) - {$vplot_diff}.v(i{$p}n))
      let a0  = db(aol[0])
      echo "dc_gain_oa{$p}_{$case}_db = $&a0"
    end

    * stand-in of gain 1000 with three poles at 1 MHz, margin -72.8 deg
    let fr        = real(frequency)
    let pole      = 1 + j(fr/1e6)
    let t_standin = 1000/(pole*pole*pole)

    set standin = 1
    foreach name standin diff_oa1 cm1_oa1 cm2_oa1 diff_oa2 cm1_oa2 cm2_oa2 diff_oa3 cm1_oa3 cm2_oa3
      let tl = t_{$name}

      * The angle between T and -1 wraps and reads a phase of -180-e as
      * +e. The phase is therefore summed step by step from the lowest
      * frequency, where every loop here is stable when opened. The
      * differential loops of OA2 and OA3 have no feedback at DC and rise
      * through 1 first, so the sign is checked at the largest |T|. ugb
      * is the last fall.
      * margin at every fall of |T| through 1
      let tmag    = mag(tl)
      let unwound = ph(tl[0])
      let pml     = 360
      let falls   = 0
      let fu      = 0
      let peak    = 0
      let i       = 0
      while i < length(tl) - 1
        let step = ph(tl[i+1]/tl[i])
        if tmag[i+1] > tmag[peak]
          let peak = i + 1
        end
        if tmag[i] >= 1
          if tmag[i+1] < 1
            let d0 = db(tmag[i])
            let d1 = db(tmag[i+1])
            let x  = d0/(d0 - d1)
            let fu = fr[i]*exp(x*ln(fr[i+1]/fr[i]))
            let pm = 180 + 180/pi*(unwound + x*step)
            if pm < pml
              let pml = pm
            end
            let falls = falls + 1
          end
        end
        let unwound = unwound + step
        let i = i + 1
      end
      * end of margin

      if $standin = 1
        if abs(pml + 72.8) > 0.5
          echo "opamp_loop: the margin method gives $&pml deg on the three-pole stand-in, -72.8 expected"
          set failed = 1
        end
        if $shown = 0
          echo "pm_standin_deg = $&pml"
          set shown = 1
        end
      else
        if real(tl[peak]) <= 0
          echo "opamp_loop: the $name loop at $case is not negative feedback at its largest gain"
          set failed = 1
        end
        if falls > 0
          let fmhz = fu/1e6
          echo "pm_{$name}_{$case}_deg = $&pml"
          echo "falls_{$name}_{$case} = $&falls"
          echo "ugb_{$name}_{$case}_mhz = $&fmhz"
          if pml < pmmin
            let pmmin = pml
          end
        else
          echo "opamp_loop: the $name loop gain at $case never falls through 1"
          set failed = 1
        end
      end
      set standin = 0
    end
  end
end

let pm_min_deg = pmmin
print pm_min_deg

rusage totiter
rusage time

if $failed = 1
  quit 1
end
.endc
.end
