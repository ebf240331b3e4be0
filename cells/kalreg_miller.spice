* kalreg_miller
.subckt kalreg_miller PG VOUT

* Rz sets the aux loop as well as the main loop. At the aux loop's crossing
* (100 to 200 MHz with the sink half on at 20 mA) the aux current at PG sees
* Rz in series with Cc, so that loop's gain grows with Rz and the lead of Rz
* and Cc falls below the crossing: at 810 ohm the aux-on loop kept 3 deg at
* typ and rang by itself at fast. Near 230 ohm it keeps the most margin that
* leaves the undershoot at slow where 810 ohm had it; shorter Rz adds margin
* but costs undershoot at slow (doc/attempts/aux_on_margin_1.rst). Below
* 1/gm of the pass device at 0.1 mA (340 ohm at 105 C), Rz leaves a right
* half-plane zero at 1/(2 pi Cc (1/gm - Rz)), about 140 MHz by that formula,
* far above the main loop's unity gain.
XRZ  PG  mid VOUT rppd w=2u l=1.5u  ; 210 to 249 ohm over the corners (model bench, signoff run of f05866a), body in a well on VOUT
* Cc is two plates, because the kit allows at most 5625 um2 for one MIM
XCC1 mid VOUT cap_cmim w=57.735u l=57.735u  ; 5 pF each, main-loop unity gain 0.34 to 0.64 MHz
XCC2 mid VOUT cap_cmim w=57.735u l=57.735u

.ends kalreg_miller
