* kalreg_miller
.subckt kalreg_miller PG VOUT

* Rz sits above 1/gm of the pass device (about 340 ohm at 0.1 mA, hot), and
* Rz with the 3.5 pF pass gate stays above 50 MHz. Taking it near 800 ohm
* also damps the ring after a load step while the auxiliary loop is on.
XRZ  PG  mid VOUT rppd w=2u l=6u  ; about 815 ohm at typical
XCC  mid VOUT cap_cmim w=81.65u l=81.65u  ; 10 pF, unity gain near 0.6 MHz with the amplifier

* The plate route runs over the output net, which is the only other port.
XCM  mid VOUT cparasitic c=20f

.ends kalreg_miller
