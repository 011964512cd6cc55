* gl_link: the whole link, as it sits on the die. Included by the benches (not a signoff cell: its
* leaf blocks are, and signoff supplies them).
* Ports: clk_tx (the transmitter end's local clock), clk_rx (the receiver end's local clock),
*        d (data, changes on clk_tx's falling edge), rst_n, en, cal_en, trim_in0..5 (logic inputs),
*        rx_out (received data), ready, sat (logic outputs), vdd (analog supply: driver, receiver,
*        bias and clocking), vdd_d (the logic and its output buffers), vss.
* The two ends are 4 mm apart and each is clocked locally. The calibration logic sits at the
* receiver end; its tx_en crosses to the driver over a 4 mm control wire.
.subckt gl_link clk_tx clk_rx d rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_in5 rx_out ready sat vdd vdd_d vss vos=0
* transmitter end
xdrv clk_tx d tx_en_tx out_p out_n vdd vss gl_drv
xfp out_p wp vss gl_fork
xfn out_n wn vss gl_fork
* the 4 mm twisted pair
xwire wp wn ip in vss gl_wire
* receiver end
xbias ip in pre eq vdd vss gl_bias
xclk clk_rx clk_en clk_sa vdd vss gl_clk
* vos: a bench hook in series with the receiver's ip, 0 V (a plain connection) unless a bench
* emulates a receiver input offset with it
vvos ipr ip dc {vos}
xrx ipr in clk_sa clk_en trim0 trim1 trim2 trim3 trim4 trim5 rx_out vdd vss gl_rx
xcal clk_rx rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 rx_out
+ clk_en tx_en pre eq trim0 trim1 trim2 trim3 trim4 trim5 ready sat vdd_d vss gl_cal_io
* the control wire that carries tx_en to the driver: one wire of a second pair of the same
* drawing, its partner a quiet grounded line
xctl tx_en vss tx_en_tx vss vss gl_wire
.ends gl_link
