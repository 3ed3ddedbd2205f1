* walk_primitive.sp    a bare MOS card inside a subckt

.subckt leaf A B VSS
M1 A B VSS VSS nmos_plain w=1u l=0.13u
.ends leaf
