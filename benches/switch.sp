* legrms with a 1 MHz sine: BAND rises at 30 us, after the output has settled, and falls at 80 us
.param fsig=1meg ipk=20u iref=10u tstop=110u

* SIGNAL
ISIG INN SIGM SIN(0 {ipk} {fsig} 0 0 0)

* BAND
VBAND BAND 0 PWL(0 0 30u 0 30.01u {vdd} 80u {vdd} 80.01u 0)

.include benches/band.inc
.end
