* legrms supply dip to 0.9 V with enable high
.include cells/sqdiv.sp
.include cells/legrms.sp

* SUPPLY DIP
* The dip starts at 40 us, after the output has settled, and VDD is back 5.2 us later.
VDD VDD 0 PWL(0 {vdd} 40u {vdd} 40.1u 0.9 45.1u 0.9 45.2u {vdd})
VREF REFS 0 {vdd}
IREF REFS IREF 10u

* SIGNAL
ISIG INN SIGM SIN(0 20u 1meg 0 0 0)
VSIG SIGM INP 0
RSRC INN INP 100k

* ENABLE
* EN is driven from the dipping supply, as a logic high from the same rail would be.
VENL ENL 0 PULSE(0 1 5u 10n 10n 1 2)
BEN ENS 0 V=v(vdd)*v(enl)
REN ENS EN 1k

* NEXT STAGE
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

VBAND BAND 0 0
XDUT VDD 0 INP INN IREF EN BAND IOUT legrms

.control
set num_threads=1
save i(viout) i(vsig) v(en) v(vdd) i(vdd)
tran 2n 100u 0 2n
let iout = i(viout)
let isig = i(vsig)
let en = v(en)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat iout isig en vdd idd
.endc
.end
