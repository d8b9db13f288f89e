.subckt lpf VDD VSS OUT ID IOUT FILT VNB VNC VPB VPC ENA ENB

* FILTER BRANCH
* The filter diode is the MF/MC pair with its gate driven from FILT through the follower XSF. The
* follower drops the gate about 0.2 V below FILT, so the common-gate drain keeps its headroom above
* OUT at 3.2 times the nominal current on a 1.08 V supply, which a plain PMOS diode cannot do.
XCG FILT VCG OUT VSS sg13_lv_nmos w=2u l=1u ng=4      ; weak inversion, low OUT impedance and a small Vdsat
XMF MID GATE VDD VDD sg13_lv_pmos w=2u l=8u           ; W/L 0.25 gives Vov near 0.2 V at 0.442 uA, 16 um2 for matching
XMC FILT GATE MID VDD sg13_lv_pmos w=12u l=1u         ; self-cascode, same unit as the copies so MID tracks OMID and DMID
XSF VDD FILT GATE VSS sg13_lv_nmos w=64u l=1u ng=8    ; 32 um per uA keeps the shift near 0.2 V, the wake replica uses the same density
XSS GATE ENA SBN VSS sg13_hv_nmos w=2u l=0.5u         ; hv, blocks the follower bias leg in power-down
XSB SBN VNB VSS VSS sg13_lv_nmos w=2u l=4u ng=2       ; two units, so GATE follows FILT during the preset
XCF1 FILT VDD cap_cmim w=57.5u l=57.5u                ; four plates give 20 pF, tau about 5.6 us at tt and 4.5 us at ff_cold
XCF2 FILT VDD cap_cmim w=57.5u l=57.5u
XCF3 FILT VDD cap_cmim w=57.5u l=57.5u
XCF4 FILT VDD cap_cmim w=57.5u l=57.5u

* OUTPUT MIRROR
XOM OMID GATE VDD VDD sg13_lv_pmos w=29.92u l=8u ng=16 ; 16 MF fingers 6.5% narrower, which centres the squarer's law and tracking errors over the corners
XOC IOUT GATE OMID VDD sg13_lv_pmos w=179.52u l=1u ng=16 ; 16 MC fingers narrowed by the same 6.5%

* DIVISOR COPY
XDM DMID GATE VDD VDD sg13_lv_pmos w=32u l=8u ng=16   ; 16 fingers of the MF unit
XDC ID GATE DMID VDD sg13_lv_pmos w=192u l=1u ng=16   ; 16 fingers of the MC unit

* COMMON-GATE BIAS
* OUT sits at the LVL diode voltage because XBR runs at the same density as XCG at 0.442 uA.
XBP VCG VPB VDD VDD sg13_lv_pmos w=1u l=4u            ; half a PMOS unit, 0.5 uA
XBR VCG VCG LVL VSS sg13_lv_nmos w=2u l=1u ng=4       ; four XCG fingers at 0.5 uA, near the density of XCG at 0.442 uA
XBL LVL LVL VSS VSS sg13_lv_nmos w=0.5u l=10u         ; long diode at the density it had at 1 uA, sets OUT near 0.47 V at tt

* POWER DOWN
XPF FILT ENA VDD VDD sg13_hv_pmos w=0.5u l=0.5u       ; hv, its off leakage would land in the filter current
XPG GATE ENA VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; turns every copy off
XPV VCG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; short L leaks less in this kit

* WIRE LOAD ESTIMATES
CWG GATE VDD 10f                                      ; estimate, gate route across 33 units
CWF FILT VDD 5f                                       ; estimate, route to wake
CWO OUT VSS 5f                                        ; estimate, route to sqdiv
CWI IOUT VSS 5f                                       ; estimate
CWD ID VSS 5f                                         ; estimate
.ends lpf
