* ---------------------------------------------------------------------------
* filter_ac.cir    differential AC response, one setting a pass
* ---------------------------------------------------------------------------
.control
set num_threads=1
* When Newton, gmin and source stepping all miss the operating point (some
* mismatch draws at slow_cold), ngspice takes it from a transient: the
* supplies ramp in 1 us as the chip's do, in 10 ns steps to 4 us, and the
* bias settles within 1 us of the ramp in the startup bench.
optran 1 1 1 10n 4u 1u
set wr_singlescale
set wr_vecnames

* The deck starts at the 5 MHz setting. Every operating point is found from
* scratch (about 6 CPU-s), so no op or reset runs before the first sweep.
ac dec 60 100k 100Meg
let gain_db = db(v(outp) - v(outn))
wrdata ac_5mhz.dat gain_db
let probe_v = @n.xcore.xcal.xbias.xmp1.nsg13_lv_pmos[delvto] + @n.xcore.xcal.xcmp.xclkn.nsg13_lv_nmos[delvto]
print probe_v
alterparam u1v=1
alterparam u2v=0
reset
ac dec 60 100k 100Meg
let gain_db = db(v(outp) - v(outn))
wrdata ac_10mhz.dat gain_db
alterparam u1v=1
alterparam u2v=1
reset
ac dec 60 100k 100Meg
let gain_db = db(v(outp) - v(outn))
wrdata ac_20mhz.dat gain_db
quit
.endc
