* One-pole RC noise spectrum
* Writes spectrum_rc.txt for the measure tests: ngspice -b spectrum_rc.sp
* Total output noise is kT/C = 64.4 uV rms at 27 C, whatever R is.
vin in 0 dc 0 ac 1
r1 in out 10k  $ 4kTR: 12.87 nV/rtHz, white
c1 out 0 1p    $ corner 1/(2 pi R C) = 15.9 MHz, inside the sweep

.control
set num_threads = 1
* 10 points a decade keep the file short; the sweep ends 6300 corners up
noise v(out) vin dec 10 1k 100g
setplot noise1
wrdata spectrum_rc.txt onoise_spectrum
.endc
.end
