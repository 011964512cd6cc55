* a capacitor without its value
.subckt cell a vss
C1 a vss 2e-15
C2 a vss
.ends cell
