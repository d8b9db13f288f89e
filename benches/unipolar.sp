* legrms wake-up with a unipolar 15 uA square wave of 1 MHz
.param fsig=1meg ihigh=15u duty=0.5 edge=20n iref=10u tstop=50u

* SIGNAL
* The width is taken at half height, so the top is shorter than duty by one edge.
ISIG INN SIGM PULSE(0 {ihigh} 0 {edge} {edge} {duty/fsig-edge} {1/fsig})

.include benches/harness.inc
.end
