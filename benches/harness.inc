.include cells/sqdiv.sp
.include cells/legrms.sp

VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF {iref}

* SIGNAL PATH
VSIG SIGM INP 0
RSRC INN INP 100k

* ENABLE
VEN ENS 0 PULSE(0 {vdd} 5u 10n 10n 1 2)
REN ENS EN 1k

* NEXT STAGE
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

XDUT VDD 0 INP INN IREF EN IOUT legrms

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
