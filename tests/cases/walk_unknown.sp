* walk_unknown.sp    a device type that the walk does not know

.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nfet w=1u l=0.13u
.ends leaf
