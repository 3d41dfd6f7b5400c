* ---------------------------------------------------------------------------
* filter_noise.cir    differential output noise at 5 and 20 MHz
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

* The deck starts at the 5 MHz setting, and the unit enables are altered at
* their sources. An operating point takes about 6 CPU-s and a reset, which
* loads the circuit again, about 4.5, so neither runs more than it must.
let supply = @vsup[dc]
noise v(outp,outn) vsig_p dec 40 10k 100Meg
setplot noise1
let density = onoise_spectrum
wrdata noise_5mhz.dat density
let probe_v = @n.xcore.xcal.xbias.xmp1.nsg13_lv_pmos[delvto] + @n.xcore.xcal.xcmp.xclkn.nsg13_lv_nmos[delvto]
print probe_v
alter @vu1[dc] = supply
alter @vu2[dc] = supply
noise v(outp,outn) vsig_p dec 40 10k 100Meg
setplot noise3
let density = onoise_spectrum
wrdata noise_20mhz.dat density
quit
.endc
