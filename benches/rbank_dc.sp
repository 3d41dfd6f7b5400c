resistor bank dc resistance and trim steps
* ---------------------------------------------------------------------
* rbank_dc.sp    bank resistance over codes and settings
* ---------------------------------------------------------------------
.include $ROOT/cells/rbank.spice

* ---------------------------------------------------------------------
* Supply, controls and bank
* ---------------------------------------------------------------------
vdd    vdd  0  {vdd}
vt0    t0   0  0
vt1    t1   0  0
vt2    t2   0  0
vt3    t3   0  0
vt4    t4   0  0
vu1    u1   0  0
vu2    u2   0  0

xdrv   t0 t1 t2 t3 t4 tn0 tn1 tn2 tn3 tn4 vdd 0 trimdrv

* b is held at vocm and a sits 0.1 V above it
vb     b    0  {vdd/3}
va     a    0  {vdd/3+0.1}
xbank  a b tn0 tn1 tn2 tn3 tn4 u1 u2 vdd 0 rbank

* ---------------------------------------------------------------------
* Codes and settings
* ---------------------------------------------------------------------
.control
set num_threads=1
op
let vsupply = v(vdd)
set supply = "$&vsupply"

* Loop counters and results are shell variables, because every op opens
* a new plot and drops the vectors of the one before.
set setting = 0
while $setting < 3
  let u1v = $supply*($setting ge 1)
  let u2v = $supply*($setting ge 2)
  alter vu1 dc = $&u1v
  alter vu2 dc = $&u2v

  set rlist = ( )
  set code = 0
  while $code < 32
    let bit = $code
    set index = 0
    while $index < 5
      let level = $supply*(bit - 2*floor(bit/2))
      alter vt$index dc = $&level
      let bit = floor(bit/2)
      let next = $index + 1
      set index = "$&next"
    end
    op
    let rcode = (v(a) - v(b))/(-i(va))
    set rlist = ( $rlist "$&rcode" )
    let next = $code + 1
    set code = "$&next"
  end

  compose rbank values $rlist
  if $setting = 0
    let r_5mhz_0_kohm   = rbank[0]/1e3
    let r_5mhz_16_kohm  = rbank[16]/1e3
    let r_5mhz_31_kohm  = rbank[31]/1e3
    print r_5mhz_0_kohm r_5mhz_16_kohm r_5mhz_31_kohm
  end
  if $setting = 1
    let r_10mhz_0_kohm  = rbank[0]/1e3
    let r_10mhz_16_kohm = rbank[16]/1e3
    let r_10mhz_31_kohm = rbank[31]/1e3
    print r_10mhz_0_kohm r_10mhz_16_kohm r_10mhz_31_kohm
  end
  if $setting = 2
    let r_20mhz_0_kohm  = rbank[0]/1e3
    let r_20mhz_16_kohm = rbank[16]/1e3
    let r_20mhz_31_kohm = rbank[31]/1e3
    print r_20mhz_0_kohm r_20mhz_16_kohm r_20mhz_31_kohm
  end
  let settingnext = $setting + 1
  set setting = "$&settingnext"
end

* steps at 20 MHz, against 0.0177 Ru/4 and against the mean step
let steps     = rbank[1,31] - rbank[0,30]
let ideal     = 0.0177*14.29e3/4
let meanstep  = (rbank[31] - rbank[0])/31
let nonmonotonic_steps = length(steps)*mean(steps le 0)
let step_error_max_pct = 100*vecmax(abs(steps/ideal - 1))
let step_dnl_max_pct   = 100*vecmax(abs(steps/meanstep - 1))
print nonmonotonic_steps step_error_max_pct step_dnl_max_pct
rusage totiter
.endc

.end
