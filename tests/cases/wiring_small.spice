* three nets, a coupling named in both orders and a unit on one value
.subckt cell a b vss
M1 a b vss vss sg13_lv_nmos w=1u l=0.13u
C1 a vss 2e-15
C2 a b 0.5f
C3 b a 250e-18
C4 b vss 1fF
.ends cell
