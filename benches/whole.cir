* ---------------------------------------------------------------------------
* whole.cir    whole filter with its search logic, 20 MHz setting
* ---------------------------------------------------------------------------
* The clock runs 128 periods from 0 and stops 75 ns after done. Two tones
* at 2 MHz and 20 MHz run throughout; the bench compares their gains over
* the last 1 us.

* ---------------------------------------------------------------------------
* Filter
* ---------------------------------------------------------------------------
xcore   inp inn outp outn clk en t0 t1 t2 t3 t4 load cal_en rst cmp_en cmp
+       u1 u2 vdd 0 kitrac_core
vsup    vdd 0 {vdd}

* en is low at the operating point, so the bias core is off. Without these
* guesses the operating point at slow_cold wandered into the core's
* start-up region and failed.
.nodeset v(xcore.xcal.xbias.nb)=0 v(xcore.xcal.xbias.pb)={vdd}

* ---------------------------------------------------------------------------
* Source: 0.6 V common mode, 100 ohm per side, two tones
* ---------------------------------------------------------------------------
vlow_p  sp  lp  sin(0 {amp/2} 2Meg)
vlow_n  sn  ln  sin(0 {-amp/2} 2Meg)
vhigh_p lp  0   sin(0.6 {amp/2} 20Meg)
vhigh_n ln  0   sin(0.6 {-amp/2} 20Meg)
rsrc_p  sp  inp 100
rsrc_n  sn  inn 100

* ---------------------------------------------------------------------------
* Load: 1 pF and 10 kohm per side
* ---------------------------------------------------------------------------
rload_p outp 0 10k
rload_n outn 0 10k
cload_p outp 0 1p
cload_n outn 0 1p

* ---------------------------------------------------------------------------
* Clock, enable and bandwidth through 100 ohm
* ---------------------------------------------------------------------------
vclk    clks 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n 128)
rclk    clks clk 100
ven     ens  0 pwl(0 0 200n 0 200.5n {vdd})
ren     ens  en 100
vbw1    bw1  0 {vdd}
vbw0    bw0  0 0

* ---------------------------------------------------------------------------
* Search logic through d_cosim
* ---------------------------------------------------------------------------
aadc    [clk en bw1 bw0 cmp] [dclk den dbw1 dbw0 dcmp] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic  [dclk den dbw1 dbw0 dcmp]
+       [dt4 dt3 dt2 dt1 dt0 ddone dload dcalen drst dcmpen du1 du2] kitrac_cal
.model kitrac_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kitrac_cal_cosim.vvp"]
+ delay=200p
adac    [dt4 dt3 dt2 dt1 dt0 ddone dload dcalen drst dcmpen du1 du2]
+       [t4 t3 t2 t1 t0 done load cal_en rst cmp_en u1 u2] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
