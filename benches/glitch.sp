* legrms glitch of the enable after wake-up with a 1 MHz sine
.param fsig=1meg ipk=20u iref=10u
.include cells/sqdiv.sp
.include cells/legrms.sp

VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF {iref}

* SIGNAL
ISIG INN SIGM SIN(0 {ipk} {fsig} 0 0 0)
VSIG SIGM INP 0
RSRC INN INP 100k

* ENABLE
* EN rises at 5 us as in wake, and drops for 200 ns at 40 us, after the output has settled.
VEN ENS 0 PWL(0 0 5u 0 5.01u {vdd} 40u {vdd} 40.01u 0 40.2u 0 40.21u {vdd})
REN ENS EN 1k

* NEXT STAGE
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

XDUT VDD 0 INP INN IREF EN IOUT legrms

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
