* legrms wake-up with the pulse3 wave of the crest set, written by python3 -m records.decks from tests/cases/crest/pulse3.txt
.param fsig=1meg irms={20u/sqrt(2)} iref=10u tstop=50u
.param ipk={3.1979962*irms}

* SIGNAL
* A current source takes no repeat in ngspice, so a repeating PWL voltage drives a transconductance.
VWAVE WAVE 0 PWL(
+ {0/fsig} {0.5*ipk} {0.01/fsig} {1*ipk} {0.045556/fsig} {1*ipk} {0.065556/fsig} {0*ipk}
+ {0.49/fsig} {0*ipk} {0.51/fsig} {-1*ipk} {0.545556/fsig} {-1*ipk} {0.565556/fsig} {0*ipk}
+ {0.99/fsig} {0*ipk} {1/fsig} {0.5*ipk}
+ ) r=0
GSIG INN SIGM WAVE 0 1

.include benches/harness.inc
.end
