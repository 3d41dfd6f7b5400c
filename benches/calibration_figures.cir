* ---------------------------------------------------------------------
* calibration_figures.cir    ideal code and figures of the calibration
* ---------------------------------------------------------------------

* ---------------------------------------------------------------------
* Reference branches and capacitor for the ideal code
* ---------------------------------------------------------------------
* One unit branch at code 0 and one at code 31, both 25 mV above vocm,
* and a 3.5 pF square charged by 1.4 uA. They come after the calibration
* path so that they do not shift its mismatch draws.
vrefb     refb   0      {vdd/3}
vref0     ref0   0      {vdd/3+0.025}
vref31    ref31  0      {vdd/3+0.025}
xref0     ref0   refb   vdd    vdd    vdd    vdd    vdd    vdd    0 rbranch
xref31    ref31  refb   0      0      0      0      0      vdd    0 rbranch
xcref     cref   0      cap_cmim w=48.24u l=48.24u
icref     0      cref   pulse(0 1.4u 100n 1n 1n 10u 20u)
rcref     cref   0      1g

* ---------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-3

* XSPICE cuts trtol to 1 in a deck with A devices, which doubles the time
* points. 7, the analog default that every other deck runs with, gives the
* same codes, ideal codes and windows within 0.06 ns at the three corners.
set xtrtol=7
save v(vdd) v(en) v(done) v(t4) v(t3) v(t2) v(t1) v(t0) v(cref) i(vref0) i(vref31)
+ v(xcal.rampp) v(xcal.rampn) v(xcal.xrep.outp) v(xcal.xrep.outn) v(xcal.xrep.inp) v(xcal.xrep.inn)
+ v(xcal.xrep.xfront.res) v(xcal.xcmp.sb)
+ @n.xcal.xbias.xo4a.nsg13_lv_nmos[ids] @n.xcal.xbias.xo4b.nsg13_lv_nmos[ids]
+ @n.xcal.xbias.xo4c.nsg13_lv_nmos[ids] @n.xcal.xbias.xo4d.nsg13_lv_nmos[ids]

* Without a largest step the run takes 100 ps steps throughout. The clock
* edges stay breakpoints, so 1 ns leaves the code and the window as they were.
* done rises 2.925 or 2.950 us after en (one clock later for some draws), so
* the run ends 100 ns after the later one and reads the code 30 ns earlier.
tran 100p 3.25u 0 1n

* the supply's final value, which the ramped case reaches late
let half = vecmax(v(vdd))/2
meas tran t_en   when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let done_us = (t_done - t_en)*1e6
print done_us

meas tran bit4 find v(t4) at=3.22u
meas tran bit3 find v(t3) at=3.22u
meas tran bit2 find v(t2) at=3.22u
meas tran bit1 find v(t1) at=3.22u
meas tran bit0 find v(t0) at=3.22u
let trim_code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print trim_code

* the filter decks compare these draws, to see the same mismatch
let probe_v = @n.xcal.xbias.xmp1.nsg13_lv_pmos[delvto] + @n.xcal.xcmp.xclkn.nsg13_lv_nmos[delvto]
print probe_v

* reset release to strobe of the first and the last trial bit
meas tran release_first when v(xcal.xrep.xfront.res)=$&half fall=1
meas tran strobe_first  when v(xcal.xcmp.sb)=$&half fall=1
meas tran release_last  when v(xcal.xrep.xfront.res)=$&half fall=5
meas tran strobe_last   when v(xcal.xcmp.sb)=$&half fall=5
let window_ns      = (strobe_first - release_first)*1e9
let window_last_ns = (strobe_last - release_last)*1e9
print window_ns window_last_ns
let first_trial_us = (release_first - t_en)*1e6
print first_trial_us

* replica bias current over the first and the last ramp, and its settling
* from en to within 1 % of the last ramp's value
let ireplica = @n.xcal.xbias.xo4a.nsg13_lv_nmos[ids] + @n.xcal.xbias.xo4b.nsg13_lv_nmos[ids]
let ireplica = ireplica + @n.xcal.xbias.xo4c.nsg13_lv_nmos[ids] + @n.xcal.xbias.xo4d.nsg13_lv_nmos[ids]
meas tran ibias_first avg ireplica from=$&release_first to=$&strobe_first
meas tran ibias_last  avg ireplica from=$&release_last  to=$&strobe_last
let bias_first_pct = 100*(ibias_first/ibias_last - 1)
let ibias_band = (abs(ireplica/ibias_last - 1) gt 0.01)*(time lt strobe_last)
meas tran t_settled when ibias_band=0.5 fall=last
let bias_settle_us = (t_settled - t_en)*1e6
print bias_first_pct bias_settle_us

* replica swing over the search, from the first precharge to done
let search_start = release_first - 150e-9
meas tran rampp_min min v(xcal.rampp)      from=$&search_start to=$&t_done
meas tran rampn_min min v(xcal.rampn)      from=$&search_start to=$&t_done
meas tran outp_min  min v(xcal.xrep.outp)  from=$&search_start to=$&t_done
meas tran outn_min  min v(xcal.xrep.outn)  from=$&search_start to=$&t_done
meas tran rampp_max max v(xcal.rampp)      from=$&search_start to=$&t_done
meas tran rampn_max max v(xcal.rampn)      from=$&search_start to=$&t_done
meas tran outp_max  max v(xcal.xrep.outp)  from=$&search_start to=$&t_done
meas tran outn_max  max v(xcal.xrep.outn)  from=$&search_start to=$&t_done
let ramp_min  = (rampp_min + rampn_min - abs(rampp_min - rampn_min))/2
let out_min   = (outp_min + outn_min - abs(outp_min - outn_min))/2
let rep_min_v = (ramp_min + out_min - abs(ramp_min - out_min))/2
let ramp_max  = (rampp_max + rampn_max + abs(rampp_max - rampn_max))/2
let out_max   = (outp_max + outn_max + abs(outp_max - outn_max))/2
let rep_max_v = (ramp_max + out_max + abs(ramp_max - out_max))/2
print rep_min_v rep_max_v

* Swing inside the ramp windows alone, and the drift of the stored
* threshold over the last 10 ns of each reset. The excursions of the reset
* transitions cost no accuracy if the stored value has settled by then.
let ramp_lo_v = 10
let ramp_hi_v = 0
let drift_mv = 0
let bit = 1
while bit le 5
  meas tran release when v(xcal.xrep.xfront.res)=$&half fall=$&bit
  meas tran strobe  when v(xcal.xcmp.sb)=$&half fall=$&bit
  let held_end = release - 0.3e-9
  let held_ten = release - 10.3e-9
  meas tran rp_end find v(xcal.rampp)     at=$&held_end
  meas tran rn_end find v(xcal.rampn)     at=$&held_end
  meas tran ip_end find v(xcal.xrep.inp)  at=$&held_end
  meas tran in_end find v(xcal.xrep.inn)  at=$&held_end
  meas tran rp_ten find v(xcal.rampp)     at=$&held_ten
  meas tran rn_ten find v(xcal.rampn)     at=$&held_ten
  meas tran ip_ten find v(xcal.xrep.inp)  at=$&held_ten
  meas tran in_ten find v(xcal.xrep.inn)  at=$&held_ten
  let step_mv  = 1e3*abs((rp_end - in_end - rn_end + ip_end) - (rp_ten - in_ten - rn_ten + ip_ten))
  let drift_mv = (drift_mv + step_mv + abs(drift_mv - step_mv))/2

  meas tran window_lo min v(xcal.xrep.outp) from=$&release to=$&strobe
  let ramp_lo_v = (ramp_lo_v + window_lo - abs(ramp_lo_v - window_lo))/2
  meas tran window_lo min v(xcal.xrep.outn) from=$&release to=$&strobe
  let ramp_lo_v = (ramp_lo_v + window_lo - abs(ramp_lo_v - window_lo))/2
  meas tran window_hi max v(xcal.xrep.outp) from=$&release to=$&strobe
  let ramp_hi_v = (ramp_hi_v + window_hi + abs(ramp_hi_v - window_hi))/2
  meas tran window_hi max v(xcal.xrep.outn) from=$&release to=$&strobe
  let ramp_hi_v = (ramp_hi_v + window_hi + abs(ramp_hi_v - window_hi))/2
  let bit = bit + 1
end
print ramp_lo_v ramp_hi_v drift_mv

* ideal code: four branches on 3.5 pF give 200 ns
meas tran cref_1us find v(cref) at=1.1u
meas tran cref_2us find v(cref) at=2.1u
let cap_pf    = 1.4e-6*1e-6/(cref_2us - cref_1us)*1e12
meas tran i_code0  find i(vref0)  at=1u
meas tran i_code31 find i(vref31) at=1u
let r_code0   = -0.025/i_code0
let r_code31  = -0.025/i_code31
let r_target  = 200e-9/(4*cap_pf*1e-12)
let ideal_code = 31*(r_target - r_code0)/(r_code31 - r_code0)
print cap_pf r_code0 r_code31 ideal_code
.endc
