* The converter on its bench, without its signal, enable, band or run: a deck that includes this
* file drives ENS, BAND and the signal source ISIG (from INN to SIGM) itself.
.include cells/sqdiv.sp
.include cells/legrms.sp

VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF {iref}

* SIGNAL PATH
VSIG SIGM INP 0
RSRC INN INP 100k

* ENABLE
REN ENS EN 1k

* NEXT STAGE
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

XDUT VDD 0 INP INN IREF EN BAND IOUT legrms
