* legrms wake-up with a 1 MHz sine
.param fsig=1meg ipk=20u iref=10u tsig=0 tstop=50u
.include benches/converter.inc
.end
