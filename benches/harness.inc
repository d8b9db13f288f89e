* The converter bench in the 1 MHz band with the enable rising at 5 us, without its signal
* ENABLE
VEN ENS 0 PULSE(0 {vdd} 5u 10n 10n 1 2)

* BAND: the 1 MHz band
VBAND BAND 0 0

.include benches/top.inc

.csparam tstop={tstop}
.csparam tmax={1/(200*fsig)}

.control
set num_threads=1
save i(viout) i(vsig) v(en) v(vdd) i(vdd)
* 200 steps a period of the sine at most: a 2 ns limit took 2.6 times as long at 1 MHz
* and moved no figure of wake at tt by more than 0.01 points
tran 2n $&tstop 0 $&tmax
let iout = i(viout)
let isig = i(vsig)
let en = v(en)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat iout isig en vdd idd
.endc
