* walk_pair_flat.sp    flat core with its pair and decoys, for tests/devices.test

.subckt core P N CT VSS
X0 CT XPAIR_BP VSS VSS npn13g2 nx=1
X1 P XPAIR_BP XEM VSS npn13g2 nx=1
Xpair_XQ2 N XPAIR_BN VSS VSS npn13g2 nx=4
X7 XEM VSS VSS rppd w=0.5u l=2u b=0
Xpair_XQ1 P XPAIR_BP VSS VSS npn13g2 nx=4
C1 P VSS 2f
.ends core

.subckt macro P N CT VSS
Xcore P N CT VSS core
XQB P N VSS VSS npn13G2 Nx=2
.ends macro
