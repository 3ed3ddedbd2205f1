* walk_pair_none.sp    core whose only HBT on N has its emitter off VSS

.subckt core P N CT VSS
XQ1 P BP VSS VSS npn13G2 Nx=4
XQ2 N BN CT VSS npn13G2 Nx=4
.ends core

.subckt macro P N CT VSS
Xcore P N CT VSS core
.ends macro
