* legrms with a 1 MHz sine: BAND rises at 25 us, after the output has settled, and falls at 50 us
.param fsig=1meg ipk=20u iref=10u tstop=75u

* BAND
VBAND BAND 0 PWL(0 0 25u 0 25.01u {vdd} 50u {vdd} 50.01u 0)

.include benches/band.inc
.end
