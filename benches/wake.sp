* legrms wake-up with a 1 MHz sine
.param fsig=1meg
.include benches/converter.inc
.end
