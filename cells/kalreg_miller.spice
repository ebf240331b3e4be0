* kalreg_miller
.subckt kalreg_miller PG VOUT

* Rz stays above 1/gm of the pass device at 0.1 mA and 105 C (340 ohm) and
* keeps its pole with the pass gate above 50 MHz. Near 800 ohm it also damps
* the ring after a load step, which 1.5 kohm did not.
XRZ  PG  mid VOUT rppd w=2u l=6u  ; 730 to 900 ohm over corners, body in a well on VOUT
* Cc is two plates, because the kit allows at most 5625 um2 for one MIM
XCC1 mid VOUT cap_cmim w=57.735u l=57.735u  ; 5 pF each, main-loop unity gain 0.34 to 0.64 MHz
XCC2 mid VOUT cap_cmim w=57.735u l=57.735u

.ends kalreg_miller
