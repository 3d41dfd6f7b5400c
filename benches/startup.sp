bias start-up from a supply ramp
* ---------------------------------------------------------------------
* startup.sp    bias start-up from a 1 us supply ramp
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------
vsup   vdd  0  pwl(0 0 1u {vdd})
vload  load 0  0
vt0    t0   0  0
vt1    t1   0  0
vt2    t2   0  0
vt3    t3   0  0

* en and t4 follow the supply
xbias  vdd t0 t1 t2 t3 vdd load ibias1 ibias2 ibias3 ibias4 vocm vdd 0 gm_bias

* ---------------------------------------------------------------------
* Opamp bias diodes
* ---------------------------------------------------------------------
vsense vdd  d1  0
xd1    ibias1  ibias1  d1   d1   sg13_lv_pmos  w=5.6u  l=0.5u  ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xd2    ibias2  ibias2  vdd  vdd  sg13_lv_pmos  w=5.6u  l=0.5u  ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xd3    ibias3  ibias3  vdd  vdd  sg13_lv_pmos  w=5.6u  l=0.5u  ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u
xd4    ibias4  ibias4  vdd  vdd  sg13_lv_pmos  w=5.6u  l=0.5u  ng=1  as=1.624p  ad=1.624p  ps=11.78u  pd=11.78u

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------
* Settling of ibias1
* ---------------------------------------------------------------------
* The settling time is the last sample outside 2 % of the final current,
* which needs no crossing and so cannot keep a stale measure.
.control
set num_threads=1
save time i(vsense) v(vocm)
tran 2n 12u 0 5n

let tstop   = 12u
let ibias   = i(vsense)
let npts    = length(time)
let ifinal  = ibias[npts-1]
let vfinal  = v(vocm)[npts-1]

if time[npts-1] < 0.999*tstop
  echo "error: transient ended early"
  quit 1
end

* A bias that never starts is reported as settling at the run length,
* which fails its row instead of voiding the run.
if ifinal < 1u
  echo "bias did not start, settling set to the run length"
  let settle = tstop
else
  let outside = abs(ibias/ifinal - 1) gt 0.02
  let settle  = vecmax(outside*time)
  if settle > tstop/3
    echo "error: run shorter than three settling times"
    quit 1
  end
end

let settle_us = settle*1e6
let ibias1_ua = ifinal*1e6
let vocm_v    = vfinal
print settle_us ibias1_ua vocm_v
rusage time
rusage totiter
.endc

.end
