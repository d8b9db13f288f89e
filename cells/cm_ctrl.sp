.subckt cm_ctrl VDD VSS ID OUT VX VPED D3 SA SB VNB VNC VPB VPC ENA ENB

* DIVISOR INPUT
* Cascoded, so that its bottom device sees the same VDS as the 3 Id copies in the core.
XDV1 ID VNC DVK VSS sg13_lv_nmos w=7u l=1u ng=7       ; 1 uA per um at the nominal 7 uA
XDV0 DVK ID VSS VSS sg13_lv_nmos w=7u l=4u ng=7

* COMMON-MODE AMPLIFIER
* D3 falls when M3 carries less than 3 Id, and XMIA/XMIB then raise the excess master. XB3 copies
* the gate followers, and XMIA/XMIB copy M3 at 5/21 of its current, which XPS0 takes back
* from the master. At zero input E3 then sits near G3 and D3 near D1 and D2 for every divisor, so
* the three sense loads work at one drain voltage.
XB3 VDD D3 E3 VSS sg13_lv_nmos w=4u l=1u            ; a third of XB1 at its density
XB3S E3 ENA B3K VSS sg13_lv_nmos w=2u l=0.13u
XB3N B3K VNB VSS VSS sg13_lv_nmos w=1u l=4u           ; one unit
XMIA VX E3 SA SA sg13_lv_pmos w=1.27u l=1u           ; with XMIB, W/L of M3 times 5/21
XMIB VX E3 SB SB sg13_lv_pmos w=0.63u l=1u            ; a third from SB, so the followers stay loaded 2:1
XPS0 VX ID VSS VSS sg13_lv_nmos w=5u l=4u ng=5        ; five divisor units, 5 Id/7
XCC ZC VDD cap_cmim w=28u l=28u                       ; 1.2 pF, crossover 2 to 6 MHz
XRZC D3 ZC VSS rppd w=0.5u l=20u b=0                  ; 10 kOhm zero
XMX VX VX VSS VSS sg13_lv_nmos w=8u l=1u ng=16        ; master of the excess copies

* PEDESTAL REFERENCE
* Only the copies' ratio matters, because the master carries the pedestal that they return.
XPR1 VPED VNC PRK VSS sg13_lv_nmos w=0.5u l=1u        ; half a cascoded unit, 0.5 uA keeps the master alive at zero input
XPR0 PRK VNB VSS VSS sg13_lv_nmos w=0.5u l=4u
XPD VPED VPED VDD VDD sg13_lv_pmos w=8u l=4u ng=16    ; same fingers as the pedestal copies

* OUTPUT COPY
* 3/N of the master less 3/N of the pedestal, with N = 16.
XOC1 OUT VNC OCK VSS sg13_lv_nmos w=1.5u l=1u ng=3    ; 3 of the 16 fingers of XMX
XOC0 OCK VX VSS VSS sg13_lv_nmos w=1.5u l=1u ng=3
XOP1 OUT VPC OPK VDD sg13_lv_pmos w=0.4u l=1u         ; cascode at the pedestal copies' density
XOP0 OPK VPED VDD VDD sg13_lv_pmos w=1.5u l=4u ng=3   ; 3 of the 16 fingers of XPD

* POWER-DOWN
XPDX VX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPE3 E3 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPDP VPED ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPID ID ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPOT OUT ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XPOP OPK ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ends cm_ctrl
