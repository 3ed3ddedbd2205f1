* walk_unclosed.sp    a subckt with no .ends

.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
