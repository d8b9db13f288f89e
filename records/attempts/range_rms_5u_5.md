# The 5 uA sine, attempt 5

Replica common-mode amplifier with its bias taken back from the master, a 0.5 uA master pedestal, sense loads 8 um long, the sense current cut to 3 uA and gate followers of 3 um at 3 uA. The 5 uA sine at 1 MHz read -54.2% at ff_hot (`signoff sim signoff/legrms.toml wake5 --corner ff_hot`, schematic blocks with the extracted core). Design notes, section Dead state and small-signal range, attempt 5.
