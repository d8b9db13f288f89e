* legrms wake-up with the triangle wave of the crest set, written by python3 -m records.decks from tests/cases/crest/triangle.txt
.param fsig=1meg irms={20u/sqrt(2)} iref=10u tstop=50u
.param ipk={1.7320508*irms}

* SIGNAL
* A current source takes no repeat in ngspice, so a repeating PWL voltage drives a transconductance.
VWAVE WAVE 0 PWL(
+ {0/fsig} {0*ipk} {0.25/fsig} {1*ipk} {0.75/fsig} {-1*ipk} {1/fsig} {0*ipk}
+ ) r=0
GSIG INN SIGM WAVE 0 1

.include benches/harness.inc
.end
