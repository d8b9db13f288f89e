* legrms wake-up with a 3 MHz sine
.param fsig=3meg ipk=20u iref=10u tsig=0 tstop=50u
.include benches/converter.inc
.end
