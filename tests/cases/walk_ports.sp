* walk_ports.sp    an instance with one node too few

.subckt leaf A B VSS
XM1 A B VSS sg13_lv_nmos w=1u l=0.13u
.ends leaf
