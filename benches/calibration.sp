Kitrac calibration path with the trim search logic
* ---------------------------------------------------------------------
* calibration.sp    trim search on transistors with kitrac_cal
* ---------------------------------------------------------------------

.include $ROOT/cells/replica.spice
.include $ROOT/cells/calpath.spice

* ---------------------------------------------------------------------
* Supply, clock, enable and bandwidth
* ---------------------------------------------------------------------
vdd       vdd    0      {vdd}
vclk      clks   0      pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk      clks   clk    100
ven       ens    0      pwl(0 0 200n 0 200.5n {vdd})
ren       ens    en     100
vbw1      bw1    0      {vdd}
vbw0      bw0    0      0

* ---------------------------------------------------------------------
* Calibration path, first instance
* ---------------------------------------------------------------------
xcal      en t0 t1 t2 t3 t4 load cal_en rst clk cmp_en cmp ib1 ib2 ib3 vocm vdd 0 calpath

* the filter opamps hold about 0.4 V of PMOS diode on each bias line
rib1      ib1    vdd    14.29k
rib2      ib2    vdd    14.29k
rib3      ib3    vdd    14.29k

* ---------------------------------------------------------------------
* Search logic through d_cosim
* ---------------------------------------------------------------------
* One threshold at vdd/2 keeps the input bridge free of unknown states,
* which the logic would take as extra clock edges.
aadc      [clk en bw1 bw0 cmp] [dclk den dbw1 dbw0 dcmp] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic    [dclk den dbw1 dbw0 dcmp]
+         [dt4 dt3 dt2 dt1 dt0 ddone dload dcalen drst dcmpen du1 du2] kitrac_cal
.model kitrac_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kitrac_cal_cosim.vvp"]
+ delay=200p

adac      [dt4 dt3 dt2 dt1 dt0 ddone dload dcalen drst dcmpen du1 du2]
+         [t4 t3 t2 t1 t0 done load cal_en rst cmp_en u1 u2] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.end
