# The bipolar square, attempt 1

The gate drives D1 and D2 rise only on the 3 uA of their sense loads into 1.7 pF, about 1.8 V/us, and after each 20 ns edge of the square the pin of the side that takes over stays up to 0.5 V above its level for about half of the half period (design notes, section Model, noise and records). The present cell reads -8.40% at tt and -14.98% at ss_hot.

Attempt: sense current 6 uA in `tl_drive` (XL1 to XL3 in six PMOS units, XC1S to XC3S 8 um at their 0.75 uA per um, and the extra 3 uA at INP, INN and N3 returned by strings of NMOS units in `tl_drive`, because the returns in `tl_core` are drawn). The square read -7.13% at ss_hot with 136.5 uA of supply (`signoff sim CONFIG square --corner ss_hot --samples 0` on a scratch configuration whose schematic points at the changed cells, schematic blocks with the extracted core). The same copy reads 143.6 uA at tt and 152.5 uA with IREF at 12 uA on `wake`, which misses the own row supply_iref_high (design notes, section The 3 MHz stretch row).
