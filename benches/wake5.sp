* legrms wake-up with a 1 MHz sine of 5 uA peak
.param fsig=1meg ipk=5u iref=10u tsig=0 tstop=100u
.include benches/converter.inc
.end
