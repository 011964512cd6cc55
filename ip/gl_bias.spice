* gl_bias: the receiver inputs' bias: sleep-time precharge, the input short, and the leaky keepers.
* Ports: ip in (receiver inputs, the far ends of the wires), pre (1 = precharge both to VDD),
*        eq (1 = short ip to in), vdd, vss.
* The capacitively driven wires have no DC path but these devices. Asleep and while the receiver is
* trimmed, pre holds both inputs at VDD. Running, only the off PMOS keepers (gate at VDD) hold the
* common mode near VDD, with a time constant of the order of a millisecond, so DC-balanced data
* never drifts. Only static gates here; none sees a clock.
.subckt gl_bias ip in pre eq vdd vss
* pre and eq arrive active high from the logic; the PMOS switches need them inverted
XIPN preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u
XIPP preb pre vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XIEN eqb eq vss vss sg13_lv_nmos w=0.5u l=0.13u
XIEP eqb eq vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* precharge: 2 um sets a 1 pF wire to VDD in about 10 ns (2 kohm x 1 pF x 5) from any state,
* well inside the first cycles of a wake (the wire is held there all through sleep anyway)
XPP ip preb vdd vdd sg13_lv_pmos w=2u l=0.13u
XPN in preb vdd vdd sg13_lv_pmos w=2u l=0.13u
* input short: equalises what the precharge switches leave between ip and in while trimming
XEQ ip eqb in vdd sg13_lv_pmos w=2u l=0.13u
* keepers: off PMOS (gate at VDD); their subthreshold leakage is the bias path while running.
* Minimum width and a long channel keep the leak small and the time constant near a millisecond
* against the wire's 0.9 pF; equal on both sides so that it adds no differential offset.
XKP ip vdd vdd vdd sg13_lv_pmos w=0.15u l=1u
XKN in vdd vdd vdd sg13_lv_pmos w=0.15u l=1u
.ends gl_bias
