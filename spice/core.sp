* ------------------------------------------------------------------------
* core.sp    drawn oscillator core
* ------------------------------------------------------------------------

.subckt core P N CT VTUNE VCMA VCMB VFIX TRIM1 TRIM0 IREF EN NBIAS NX VDD VSS
Xpair  P N CT VSS                           pair
Xvar   P N VTUNE VCMA VCMB VFIX VSS         varactors
Xbank  P N TRIM1 TRIM0 VSS                  band_bank
Xtail  CT IREF EN NBIAS NX VDD VSS          tail
.ends core
