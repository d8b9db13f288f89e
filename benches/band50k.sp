* legrms wake-up in the 100 kHz band with a 50 kHz sine
.param fsig=50k ipk=20u iref=10u tstop=300u

* BAND: the 100 kHz band from the start
VBAND BAND 0 {vdd}

.include benches/band.inc
.end
