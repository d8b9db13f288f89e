# The 5 uA sine, attempt 7

The cell resized for matching (weak-inversion followers, 84 um2 loop devices, the pedestal and spill returns, design notes, section Matching and the supply range). The 5 uA sine read -21.7% at ff_hot on the schematic blocks with the schematic core, and -37.0% at ff_hot and -6.8% at ff_cold with the extracted core (`make signoff`). A DC sweep at Id = 1.77 uA reads 21% low at 5 uA at ff_hot, with the drive node of the starved loop device 0.13 V from the supply. The analysis is in the design notes, section The 5 uA sine at ff_hot.
