* legrms power-down current, with BAND low (band=0) or high (band=1)
.param band=0
.include cells/sqdiv.sp
.include cells/legrms.sp

VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 10u

* SIGNAL
ISIG INN SIGM SIN(0 20u 1meg 0 0 0)
VSIG SIGM INP 0
RSRC INN INP 100k

* ENABLE LOW
VEN ENS 0 0
REN ENS EN 1k

VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

VBAND BAND 0 {band*vdd}
XDUT VDD 0 INP INN IREF EN BAND IOUT legrms

.control
set num_threads=1
save i(vdd)
tran 5n 6u 0 5n
meas tran idd_avg avg i(vdd) from=2u to=6u
let idd_na = -idd_avg*1e9
print idd_na
.endc
.end
