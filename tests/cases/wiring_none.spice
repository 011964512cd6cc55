* a netlist with no capacitor, as a failed extraction would leave it
.subckt cell a vss
M1 a a vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
