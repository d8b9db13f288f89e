* legrms glitch of the enable after wake-up with a 1 MHz sine
.param fsig=1meg ipk=20u iref=10u

* SIGNAL
ISIG INN SIGM SIN(0 {ipk} {fsig} 0 0 0)

* ENABLE
* EN rises at 5 us as in wake, and drops for 200 ns at 40 us, after the output has settled.
VEN ENS 0 PWL(0 0 5u 0 5.01u {vdd} 40u {vdd} 40.01u 0 40.2u 0 40.21u {vdd})

* BAND: the 1 MHz band
VBAND BAND 0 0

.include benches/top.inc

.csparam tmax={1/(200*fsig)}

.control
set num_threads=1
save i(viout) i(vsig) v(en) v(vdd) i(vdd)
tran 2n 70u 0 $&tmax
let iout = i(viout)
let isig = i(vsig)
let en = v(en)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat iout isig en vdd idd
.endc
.end
