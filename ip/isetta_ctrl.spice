.subckt isetta_ctrl clk en gclk en_fdc sleep iso kick vdd vss

* ENABLE BUFFERS
xenin en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
xenint en_n vss vss vdd vdd en_int sky130_fd_sc_hd__inv_1
xiso en_n vss vss vdd vdd iso sky130_fd_sc_hd__inv_1
xenfdc en_n vss vss vdd vdd en_fdc sky130_fd_sc_hd__inv_1
xsleep en_int vss vss vdd vdd sleep sky130_fd_sc_hd__inv_2

* KICK DELAY
* 136 kohm and 1 pF give 130 ns to the trip point at typical. The bottom plate is on vss.
xres en_int ramp vss sky130_fd_pr__res_high_po w=0.35 l=145
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* empties the ramp within 5 ns of en falling
xrst ramp en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Schmitt trigger on the slow ramp. Long input devices limit the crowbar current, and the 2 um
* feedback devices hold the rising trip point near 0.57 vdd at every corner.
xtp1 ptop ramp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp2 ramped_n ramp ptop vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp3 ptop ramped_n vss vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn1 nbot ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn2 ramped_n ramp nbot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn3 nbot ramped_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The kick is a pulse from en rising until the ramp has crossed, and off in power-down.
xkick en_int ramped_n vss vss vdd vdd kick sky130_fd_sc_hd__and2_1

* CLOCK ENABLE
* The synchronizer and the hold latch keep the first gate open until the clock gate has closed.
xclken en_int sync1 sync2 hold vss vss vdd vdd clk_en sky130_fd_sc_hd__or4_1

* First gate on clk, sized as the kit nand2_1. The enable device sits next to the output, so that
* in power-down the running clock moves no inner node.
xnandpc clk_nb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandpe clk_nb clk_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandne clk_nb clk_en stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xnandnc stack clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xclkinv clk_nb vss vss vdd vdd clk_int sky130_fd_sc_hd__clkinv_1

* SYNCHRONIZER AND CLOCK GATE
xsync1 clk_int en_int vss vss vdd vdd sync1 sky130_fd_sc_hd__dfxtp_1
xsync2 clk_int sync1 vss vss vdd vdd sync2 sky130_fd_sc_hd__dfxtp_1
xhold sync2 clk_int vss vss vdd vdd hold sky130_fd_sc_hd__dlxtn_1
xgate clk_int sync2 vss vss vdd vdd gclk_raw sky130_fd_sc_hd__dlclkp_1
* The gated clock drives the samplers' bank select and bank clocks and the logic's output word,
* about ten pins. Size 4 gives a 0.40 ns rise at ss, -40 C, and size 16 drew 6 uA more at typical.
xgbuf gclk_raw vss vss vdd vdd gclk sky130_fd_sc_hd__clkbuf_4

.ends
