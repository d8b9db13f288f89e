* legrms start-up with enable tied to the supply
.include cells/sqdiv.sp
.include cells/legrms.sp

* SUPPLY RAMP
VDD VDD 0 PWL(0 0 10u {vdd})
VREF REFS 0 {vdd}
IREF REFS IREF 10u

* SIGNAL
ISIG INN SIGM SIN(0 20u 1meg 0 0 0)
VSIG SIGM INP 0
RSRC INN INP 100k

* NEXT STAGE
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

VBAND BAND 0 0
XDUT VDD 0 INP INN IREF VDD BAND IOUT legrms

.control
set num_threads=1
save i(viout) i(vsig) v(vdd) i(vdd)
tran 2n 50u 0 5n
let iout = i(viout)
let isig = i(vsig)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.dat iout isig vdd idd
.endc
.end
