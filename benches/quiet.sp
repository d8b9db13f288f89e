* legrms wake-up with the 1 MHz sine arriving after a quiet spell
.param fsig=1meg ipk=20u iref=10u tsig=40u tstop=80u
.include benches/converter.inc
.end
