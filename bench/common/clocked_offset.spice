*------------------------------------------------------------------------------
* clocked_offset.spice   Offset source for clocked flip-point searches
*------------------------------------------------------------------------------
* v(ipr) - v(ipw) = c, plus the bisection's test values and the forcing steps in the first four
* clock cycles. Decisions fall at 0.5, 1.5, 2.5 and 3.5 ns: forced 1, test t1 (the last decision a
* 1), forced 0, test t0 (the last decision a 0). The inputs change mid-reset, on the whole ns
.subckt gl_vos ipr ipw c t1 t0 f
vw1    w1  0  pwl(0 0 1n 0 1.03n 1 2n 1 2.03n 0)
vw0    w0  0  pwl(0 0 3n 0 3.03n 1 4n 1 4.03n 0)
vsg    sg  0  pwl(0 1 1n 1 1.03n 0 2n 0 2.03n -1 3n -1 3.03n 0)
bvos   ipr ipw  v = v(c) + v(t1)*v(w1) + v(t0)*v(w0) + v(f)*v(sg)
.ends gl_vos
