* walk_top.sp    two levels over kit devices, for tests/devices.test

.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
XQ1 VDDX A MID VSS npn13G2 Nx=1
XR1 MID VSS VSS rppd w=0.5e-6 l={2 * 1e-6} b=0
XC1 A VSS cap_cmim w=5e-6 l=5e-6
L1  A B 10p
.ends leaf

.subckt upper IN OUT VSS
X1 IN OUT VSS leaf
X2 OUT IN VSS leaf  $ mirrored
XMH IN OUT VSS VSS sg13_hv_pmos w = 2u l = 0.45u
.ends upper
