* The converter bench for the band's runs, with a sine of ipk at fsig and the enable rising at 5 us:
* a deck that includes this file drives BAND itself. The step follows the signal, and only IOUT,
* IDD, EN, BAND and VDD are saved; the sine is written from its own parameters.

* SIGNAL
ISIG INN SIGM SIN(0 {ipk} {fsig} 0 0 0)

* ENABLE
VEN ENS 0 PULSE(0 {vdd} 5u 10n 10n 1 2)

.include benches/top.inc

.csparam tstop={tstop}
.csparam tmax={1/(200*fsig)}
.csparam ipk={ipk}
.csparam fsig={fsig}

.control
set num_threads=1
save i(viout) i(vdd) v(en) v(band) v(vdd)
* 200 steps a period of the sine at most, as the 1 MHz decks. With 50 ns steps at 100 kHz the run
* stopped for too small a step at the end of the preset (ss_hot, and tt at 10 uA peak, even with
* a 2 ns first step and 100 iterations a step); the tighter truncation error passes it.
option trtol=1
tran 2n $&tstop 0 $&tmax
let iout = i(viout)
let isig = ipk*sin(2*pi*fsig*time)
let en = v(en)
let band = v(band)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat iout isig en band vdd idd
.endc
