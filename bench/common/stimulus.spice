* Bench stimulus shared by the link benches: the bench clock for each end, reset and enable.
* Bench-side only: every output here enters the IP through a kit buffer in the deck, which gives it
* a real source impedance and real edges. The data pattern is a separate subcircuit
* (bench/common/patterns.spice), launched on this clock's falling edges.
* Ports: ck_tx, ck_rx (bench clock, period tper, 30 ps edges; the receiver's delayed by skew),
*        rstn (low for the first 2 ns), en (rises at ten), vss.
* The first rising clock edge is at 0.5 ns, then every tper.
.subckt gl_stim ck_tx ck_rx rstn en vss skew=0 ten=5n
vck ck_tx vss pulse(0 {vdd} 0.5n 30p 30p {0.5*tper-30p} {tper})
vckr ck_rx vss pulse(0 {vdd} {0.5n+skew} 30p 30p {0.5*tper-30p} {tper})
vrst rstn vss pwl(0 0 2n 0 2.03n {vdd})
ven en vss pwl(0 0 {ten} 0 {ten+30p} {vdd})
.ends gl_stim
