# The bipolar square, attempt 3

Sense current 9 uA in `tl_drive` (XL1 to XL3 in nine units, XC1S to XC3S 12 um, 6 uA returns at INP, INN and N3). The square read -4.89% at ss_hot and -4.24% at tt, within the row, but the supply was 149.5 uA at tt with the square and 162.9 uA on `wake` at tt with IREF at 12 uA (`signoff sim CONFIG square --corner tt,ss_hot --samples 0` and `signoff sim CONFIG wake --corner tt --at iref=12u --samples 0` on a scratch configuration, schematic blocks with the extracted core), against the limit of 150 uA of supply_current and supply_iref_high.

The slew that a class-A drive buys grows only with its bias current. On the square the two drives need about three times their present current to bring ss_hot within 5%, and the supply has about 8 uA left at IREF 12 uA. A drive that adds pull-up current only while its pin is above its level (class AB), or a clamp that keeps the drive node near its working range, would change the gate drive's architecture, and its loop would have to be compensated again. The row therefore stands as out of reach in this cell.
