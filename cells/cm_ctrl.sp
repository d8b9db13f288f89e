.subckt cm_ctrl VDD VSS ID OUT VX VPED D3 SA SB VNB VNC VPB VPC ENA ENB

* DIVISOR INPUT
* Cascoded, so that its bottom device sees the same VDS as the 3 Id copies in the core.
XDV1 ID VNC DVK VSS sg13_lv_nmos w=7.14u l=1u ng=21      ; one finger a string, as the 3 Id cascodes
XDV0 DVK ID VSS VSS sg13_lv_nmos w=21u l=12u ng=21    ; 21 strings of 1u/12u, the unit of the 3 Id sinks

* COMMON-MODE AMPLIFIER
* D3 falls when M3 carries less than 3 Id, and XMIA/XMIB then raise the excess master. XB3 copies
* the gate followers, and XMIA/XMIB copy M3 at 4/21 of its current, which XPS0 takes back
* from the master. At zero input E3 then sits near G3 and D3 near D1 and D2 for every divisor, so
* the three sense loads work at one drain voltage.
XB3 VDD D3 E3 VSS sg13_lv_nmos w=4u l=1u            ; a third of XB1 at its density
XB3S E3 ENA B3K VSS sg13_lv_nmos w=2u l=0.13u
XB3N B3K VNB VSS VSS sg13_lv_nmos w=1u l=4u           ; one unit
XMIA VX E3 SA SA sg13_lv_pmos w=1.02u l=1u           ; with XMIB, W/L of M3 times 4/21
XMIB VX E3 SB SB sg13_lv_pmos w=0.51u l=1u            ; a third from SB, so the followers stay loaded 2:1
XPS0 VX ID VSS VSS sg13_lv_nmos w=12u l=12u ng=12     ; 12 strings, 4 Id/7
XCC ZC VDD cap_cmim w=40u l=40u                       ; 2.4 pF, crossover 0.5 to 2.3 MHz over the corners and inputs
XRZC D3 ZC VSS rppd w=0.5u l=20u b=0                  ; 10 kOhm zero
XMX VX VX VSS VSS sg13_lv_nmos w=4.8u l=7u ng=16      ; 0.3u/7u units at W/L 1/23, which keeps VX high enough at ff_hot for XPS0 to stay saturated

* PEDESTAL REFERENCE
* Only the copies' ratio matters, because the master carries the pedestal that they return.
XPR1 VPED VNC PRK VSS sg13_lv_nmos w=0.25u l=1u        ; a quarter of a cascoded unit, 0.25 uA keeps the master alive at zero input
XPR0 PRK VNB VSS VSS sg13_lv_nmos w=0.25u l=4u
XPD VPED VPED VDD VDD sg13_lv_pmos w=16u l=8u ng=16   ; 1u/8u fingers, 8 um2 each, as every pedestal copy
XPX VX VPED VDD VDD sg13_lv_pmos w=16u l=8u ng=16     ; returns the pedestal to VX, so the replica carries 4 Id/7 at zero input at every divisor

* OUTPUT COPY
* 3/N of the master less 3/N of the pedestal, with N = 16.
XOC1 OUT VNC OCK VSS sg13_lv_nmos w=1.5u l=1u ng=3    ; 3 of the 16 fingers of XMX
XOC0 OCK VX VSS VSS sg13_lv_nmos w=0.9u l=7u ng=3     ; 3 of the 16 fingers of XMX
XOP1 OUT VPC OPK VDD sg13_lv_pmos w=0.4u l=1u         ; cascode at the pedestal copies' density
XOP0 OPK VPED VDD VDD sg13_lv_pmos w=3u l=8u ng=3     ; 3 of the 16 fingers of XPD

* POWER-DOWN
XPDX VX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPE3 E3 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPDP VPED ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPID ID ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPOT OUT ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XPOP OPK ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ends cm_ctrl
