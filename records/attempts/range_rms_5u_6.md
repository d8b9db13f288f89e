# The 5 uA sine, attempt 6

Gate followers at 0.25 uA per um (XB1 and XB2 12 um, XB3 4 um), which lowered the drive nodes by about 0.1 V. The 5 uA sine read -25.2% at ff_hot. At 0.125 uA per um (24 um) the 30 uA point of sd_dc read -5.7% at ss_hot, and at 0.375 uA per um (8 um) the 5 uA sine read -61.7% at ff_hot (`signoff sim signoff/legrms.toml wake5 --corner ff_hot`, schematic blocks with the extracted core). Design notes, section Dead state and small-signal range, attempt 6, and doc/crossings.md.
