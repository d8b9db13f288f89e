* legrms wake-up with a 3 MHz sine
.param fsig=3meg
.include benches/converter.inc
.end
