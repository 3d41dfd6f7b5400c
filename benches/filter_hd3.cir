* ---------------------------------------------------------------------------
* filter_hd3.cir    tone at a third of cutoff, 0.8 Vppd out
* ---------------------------------------------------------------------------
* Three periods settle, the last four are taken, at 64 samples a period.
.csparam tone_hz = {tone}
.control
set num_threads=1
* When Newton, gmin and source stepping all miss the operating point (some
* mismatch draws at slow_cold), ngspice takes it from a transient: the
* supplies ramp in 1 us as the chip's do, in 10 ns steps to 4 us, and the
* bias settles within 1 us of the ramp in the startup bench.
optran 1 1 1 10n 4u 1u
set wr_singlescale
set wr_vecnames
op
let probe_v = @n.xcore.xcal.xbias.xmp1.nsg13_lv_pmos[delvto] + @n.xcore.xcal.xcmp.xclkn.nsg13_lv_nmos[delvto]
print probe_v
let period = 1 / tone_hz
let step = period / 64
let stop = 7 * period
let limit = step / 2
tran $&step $&stop 0 $&limit
linearize
let out = v(outp) - v(outn)
wrdata hd3.dat out
quit
.endc
