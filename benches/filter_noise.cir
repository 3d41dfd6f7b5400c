* ---------------------------------------------------------------------------
* filter_noise.cir    differential output noise at 5, 10 and 20 MHz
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
set filetype=ascii

* The deck starts at the 5 MHz setting, and the unit enables are altered at
* their sources. An operating point takes about 6 CPU-s and a reset, which
* loads the circuit again, about 4.5, so neither runs more than it must.
* Each sweep ends at the first point past twice the cutoff, so the
* integrated noise of every device (noise2, written whole) covers the band
* of the output figure and at most 6 % more. The spectral plot holds a
* vector for every noise generator, so it is dropped once its density is
* written.
let supply = @vsup[dc]
noise v(outp,outn) vsig_p dec 40 10k 10.9Meg 1
write noise_parts_5mhz.raw
setplot previous
let density = onoise_spectrum
wrdata noise_5mhz.dat density
destroy $curplot
let probe_v = @n.xcore.xcal.xbias.xmp1.nsg13_lv_pmos[delvto] + @n.xcore.xcal.xcmp.xclkn.nsg13_lv_nmos[delvto]
print probe_v

alter @vu1[dc] = supply
noise v(outp,outn) vsig_p dec 40 10k 21.75Meg 1
write noise_parts_10mhz.raw
setplot previous
let density = onoise_spectrum
wrdata noise_10mhz.dat density
destroy $curplot

alter @vu2[dc] = supply
noise v(outp,outn) vsig_p dec 40 10k 43.4Meg 1
write noise_parts_20mhz.raw
setplot previous
let density = onoise_spectrum
wrdata noise_20mhz.dat density
destroy $curplot
quit
.endc
