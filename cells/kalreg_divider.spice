* kalreg_divider
.subckt kalreg_divider VOUT VFB VSS

* six equal units of about 28.7 kohm, 5 uA at 0.9 V
* 0.5 um by 55 um each, so the ratio is set by area and not by the heads
XRT  VOUT VFB VSS rppd w=0.5u l=55u
XRB1 VFB  n1  VSS rppd w=0.5u l=55u
XRB2 n1   n2  VSS rppd w=0.5u l=55u
XRB3 n2   n3  VSS rppd w=0.5u l=55u
XRB4 n3   n4  VSS rppd w=0.5u l=55u
XRB5 n4   VSS VSS rppd w=0.5u l=55u

* VFB route to the amplifier input
XCFB VFB VSS cparasitic c=15f

.ends kalreg_divider
