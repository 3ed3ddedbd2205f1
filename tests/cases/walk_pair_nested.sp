* walk_pair_nested.sp    core with a pair subckt, for tests/devices.test

.subckt pair C1 C2 CT VSS
XQ2 C2 B2 VSS VSS npn13G2 Nx=4
XQ1 C1 B1 VSS VSS npn13G2 Nx=4
XR1 B1 CT VSS rppd w=0.5u l=8u b=0
XR2 B2 CT VSS rppd w=0.5u l=8u b=0
.ends pair

.subckt core P N CT VSS
Xpair P N CT VSS pair
.ends core

.subckt macro P N CT VSS
Xcore P N CT VSS core
.ends macro
