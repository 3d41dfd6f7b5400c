Kitrac calibration path with en released at the start of a supply ramp
* ---------------------------------------------------------------------
* calibration_ramp.sp    trim search from the start of a supply ramp
* ---------------------------------------------------------------------

.include $ROOT/cells/replica.spice
.include $ROOT/cells/calpath.spice

* ---------------------------------------------------------------------
* Supply ramp, clock and bandwidth
* ---------------------------------------------------------------------
vsup      vdd    0      pwl(0 0 {ramp} {vdd})
vclk      clks   0      pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
vbw1      bw1    0      {vdd}
vbw0      bw0    0      0

* The bridges switch at half the final supply, while logic on the ramping
* supply would leave reset at about 0.3 of it. The logic's own en is
* therefore released at the start of the ramp, and its clock runs from 0.
ven       en     0      pwl(0 0 100p {vdd})

* ---------------------------------------------------------------------
* Calibration path, first instance, its en on the ramping supply
* ---------------------------------------------------------------------
xcal      vdd t0 t1 t2 t3 t4 load cal_en rst clk cmp_en cmp ib1 ib2 ib3 vocm vdd 0 calpath

* the filter opamps hold about 0.4 V of PMOS diode on each bias line
rib1      ib1    vdd    14.29k
rib2      ib2    vdd    14.29k
rib3      ib3    vdd    14.29k

* ---------------------------------------------------------------------
* Search logic through d_cosim, driven out from the ramping supply
* ---------------------------------------------------------------------
aadc      [clks en bw1 bw0 cmp] [dclk den dbw1 dbw0 dcmp] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic    [dclk den dbw1 dbw0 dcmp]
+         [dt4 dt3 dt2 dt1 dt0 ddone dload dcalen drst dcmpen du1 du2] kitrac_cal
.model kitrac_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kitrac_cal_cosim.vvp"]
+ delay=200p

adac      [dt4 dt3 dt2 dt1 dt0 ddone dload dcalen drst dcmpen du1 du2]
+         [lt4 lt3 lt2 lt1 lt0 ldone lload lcalen lrst lcmpen lu1 lu2] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Kit buffers on the ramping supply, so no output leads the rail. The
* clock reaches the replica and comparator through one too. u1 and u2 drive
* nothing in this deck and stay unbuffered.
xbt4      t4     lt4    vdd    0      sg13g2_buf_1
xbt3      t3     lt3    vdd    0      sg13g2_buf_1
xbt2      t2     lt2    vdd    0      sg13g2_buf_1
xbt1      t1     lt1    vdd    0      sg13g2_buf_1
xbt0      t0     lt0    vdd    0      sg13g2_buf_1
xbdone    done   ldone  vdd    0      sg13g2_buf_1
xbload    load   lload  vdd    0      sg13g2_buf_1
xbcalen   cal_en lcalen vdd    0      sg13g2_buf_1
xbrst     rst    lrst   vdd    0      sg13g2_buf_1
xbcmpen   cmp_en lcmpen vdd    0      sg13g2_buf_1
xbclk     clk    clks   vdd    0      sg13g2_buf_1

.end
