* legrms in the 100 kHz band with a 20 kHz sine, parameters only
.param fsig=20k ipk=20u iref=10u tstop=300u
.end
