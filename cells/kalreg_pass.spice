* kalreg_pass
.subckt kalreg_pass VDD VSS EN PG VOUT IB_MIN

* PASS ARRAY
* 16 units of 80 um at minimum length give 1.28 mm, so PG stays above 0.39 V
* at ss, 0 C, 1.14 V and 20 mA with 0.24 V from source to drain
XMP1  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP2  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP3  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP4  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP5  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP6  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP7  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP8  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP9  VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP10 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP11 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP12 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP13 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP14 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP15 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMP16 VOUT PG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16

* gate bus across the array, 1.3 mm of Metal2
XCPG PG VSS cparasitic c=250f
* drain bus to the output pin
XCVOUT VOUT VSS cparasitic c=400f

* MINIMUM-CURRENT SINK
* 5 uA from IB_MIN times ten gives 50 uA, three times the array's leakage at
* ff, 105 C and 50 mV of gate drive; 1 um length for output resistance
XMND IB_MIN IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN1  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN2  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN3  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN4  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN5  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN6  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN7  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN8  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN9  VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN10 VOUT IB_MIN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XCIB IB_MIN VSS cparasitic c=20f

* OUTPUT DISCHARGE
* On while EN is low. The array leaks several uA at 105 C with PG at VDD, and
* the minimum-current sink is off with the bias, so a disabled output would
* otherwise drift up towards VDD.
XMEI  en_n EN   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; inverter, drives one gate
XMEJ  en_n EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDIS VOUT en_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  ; about 300 ohm, holds 10 uA of leakage to 3 mV
XCEN  en_n VSS cparasitic c=2f

.ends kalreg_pass
