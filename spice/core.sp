* ------------------------------------------------------------------------
* core.sp    drawn oscillator core
* ------------------------------------------------------------------------

.subckt core P N VTUNE VCMA VCMB VFIX VBANK TRIM1 TRIM0 IREF EN NBIAS VSS
Xpair  P N E VSS                            pair
Xvar   P N VTUNE VCMA VCMB VFIX VSS         varactors
Xbank  P N TRIM1 TRIM0 VBANK VSS            band_bank
Xtail  E IREF EN NBIAS VSS                  tail
.ends core
