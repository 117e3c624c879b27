* blocks.spice
* Known device areas for the area estimate

.subckt leaf a b vdd vss
xn1  a b vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1  a vss cap_cmim w=10u l=10u
xr1  a b vss rppd w=1u
+ l=5u
.ends leaf

.subckt parent a b vdd vss
x1 a b vdd vss leaf
x2 b a vdd vss leaf
.ends parent
