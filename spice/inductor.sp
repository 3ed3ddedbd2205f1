* ------------------------------------------------------------------------
* inductor.sp    lumped centre-tapped tank inductor
* ------------------------------------------------------------------------
* Two coupled 21.0 pH halves with k = 1/3 give 56 pH differential. The series
* R of each half sets Q = 12 at 61 GHz. The inductor is never drawn, so this
* lumped model is the only place where ideal L, K and R are used.

.subckt inductor P N CT
L1   P   A    21.0p
R1   A   CT   0.894
L2   CT  B    21.0p
R2   B   N    0.894
K12  L1  L2   0.3333
.ends inductor
