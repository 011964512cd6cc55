* gl_clk: the receiver's sampling clock.
*
* clk_sa = NOR(clk, clk_en_b). clk_sa rises on clk's falling edge and is held low (StrongArm in reset)
* while clk_en is low. The NOR is sized to drive one gl_rx's clock load itself (tail 6.4 um, reset
* PMOS 2 x 3.6 um + 2 x 0.3 um, about 25 fF): one stage gives 55..60 ps at ss, 1.08 V, 0 C, where a NOR
* followed by two inverters gave 105..120 ps. Only static gates see clk, and only on their clk input;
* asleep the NOR's pull-up is cut at the vdd side, so a running clock costs leakage alone.
*
* Ports: clk (from the clock tree or a bench buffer), clk_en (static; changes while clk is high),
*        clk_sa (to one gl_rx), vdd, vss.
* Budget: clk falling (50%) to clk_sa rising (50%) <= 80 ps at ss, 1.08 V, 0 C.
.subckt gl_clk clk clk_en clk_sa vdd vss
* clk_en_b: static inverter; it switches while clk is high, so its speed is of no concern
XMI1 enb clk_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 enb clk_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* NOR pull-up, clk_en_b device on the vdd side: awake, the stack's middle node already sits at vdd when
* clk falls; asleep, it cuts the stack at vdd
XMP1 nx enb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6
* NOR pull-up, clk device next to the output: its turn-on is the delay. 9 um sets the rise into the
* clock load; wider loaded the clk pin more than it gained
XMP2 clk_sa clk nx vdd sg13_lv_pmos w=9u l=0.13u ng=6
* NOR pull-downs: clk rising ends the decision and starts the reset, with the half period to do it
XMN1 clk_sa clk vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
* clk_en_b holds clk_sa low asleep
XMN2 clk_sa enb vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
.ends gl_clk
