* SIGNAL
ISIG INN SIGM SIN(0 {ipk} {fsig} {tsig} 0 0)

.include benches/harness.inc
