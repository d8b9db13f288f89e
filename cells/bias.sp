.subckt bias VDD VSS IREF ENA ENB VNB VNC VPB VPC FLR

* NMOS REFERENCE
* IREF runs through the resistor into a cascoded diode, so the pin voltage is VNC and the
* resistor bottom is VNB. The stack stays on in power-down and keeps the pin from floating.
XRN IREF NG VSS rppd w=0.5u l=30u                $ 16 k at 10 uA puts the unit VDS near 0.18 V
XMRC NG IREF NX VSS sg13_lv_nmos w=10u l=1u ng=10 $ ten cascode units at unit density
XMR NX NG VSS VSS sg13_lv_nmos w=10u l=4u ng=10   $ ten units, 10 uA gives 1 uA per unit

* DISTRIBUTION SWITCHES
XSBN NG ENA VNB VSS sg13_lv_nmos w=1u l=0.13u     $ gate charge only, 1u is fast enough
XSBP NG ENB VNB VDD sg13_lv_pmos w=1u l=0.13u     $ same
XSCN IREF ENA VNC VSS sg13_lv_nmos w=1u l=0.13u   $ same
XSCP IREF ENB VNC VDD sg13_lv_pmos w=1u l=0.13u   $ carries VNC at ss_cold, where the NMOS is weak

* POWER-DOWN CLAMPS
XDNB VNB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ no DC load, minimum size
XDNC VNC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ same
XUPB VPB ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ same
XUPC VPC ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ same

* PMOS REFERENCE
* The sink is a cascoded copy of two units. XKS opens it in power-down, because the
* stack alone leaked about 20 nA at ff_hot with VPC pulled to VDD when it had eight units.
XKS VPC ENA KD VSS sg13_lv_nmos w=2u l=0.13u      $ under 20 mV drop at 2 uA, short L leaks least
XKC KD VNC KX VSS sg13_lv_nmos w=2u l=1u ng=2     $ two cascode units
XK KX VNB VSS VSS sg13_lv_nmos w=2u l=4u ng=2     $ 2 uA slews the VPB load inside 2 us
XRP VPB VPC VSS rppd w=0.5u l=120u                $ 64 k at 2 uA puts the unit VSD near 0.2 V
XMPC VPB VPC PY VDD sg13_lv_pmos w=4u l=1u ng=2   $ two cascode units at unit density
XMP PY VPB VDD VDD sg13_lv_pmos w=4u l=4u ng=2    $ two units, 1 uA each

* DIVISOR FLOOR
* One narrow device, 1/28 of the unit by W/L, lifted to about 1/23 (43 nA at tt) by the
* narrow-width effect. It is not split into unit lengths, because the inner nodes of such a stack
* float above VDD in power-down, held only by gate and junction leakage.
XF FLR VPB VDD VDD sg13_lv_pmos w=0.5u l=28u      $ seven unit lengths in one device

.ends bias
