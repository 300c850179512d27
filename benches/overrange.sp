isetta overrange: whole circuit with inn moving from the edge of the range to vss
.include ../build/stimulus/overrange_stimulus.spice

* SUPPLY AND DRIVE
vsup board 0 {vdd}
xpackage board vdd package
.include package.spice
rinp inp_drv inp 500
rinn inn_drv inn 500
ren en_drv en 50
vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_drv clk 50

* CIRCUIT
xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 gclk en_fdc vdd 0 isetta_top
xfdc gclk en_fdc qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 code0 code1 code2 code3 valid vdd 0 isetta_fdc_xspice

* OUTPUT LOAD
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
cvalid valid 0 5f

.include ../ip/isetta_top.spice
.include ../build/fdc/isetta_fdc_xspice.spice

.save v(en) v(inp_drv) v(inn_drv) v(gclk) v(xtop.xsample.clk_even) v(xtop.xsample.clk_odd) v(valid) v(code0) v(code1) v(code2) v(code3) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
+ v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(oa1) v(oa2) v(oa3) v(oa4) v(oa5) v(oa6) v(oa7) v(ob1) v(ob2) v(ob3) v(ob4) v(ob5) v(ob6) v(ob7)
* The step is capped at 0.2 ns. Steps of 0.45 ns taken while a sampled phase fell flipped
* the slave latch of its sampler with the clock low, and the word lost a count.
.tran 0.1n {overrange_stop} 0 0.2n

.control
* XSPICE devices would lower trtol to 1 for the whole circuit. Keep the analog default.
set xtrtol=7
* Device bypass reuses a MOSFET's last evaluation while its terminal voltages stay within
* the tolerances, which takes about 15% off the run and moves a ring's frequency by about
* 0.1%. It is set once the operating point is found, because at ff, -40 C it left the
* clock gate half-way there.
stop when time > 1n
run
option bypass=1
delete all
resume
write overrange.raw v(en) v(inp_drv) v(inn_drv) v(gclk) v(xtop.xsample.clk_even) v(xtop.xsample.clk_odd) v(valid) v(code0) v(code1) v(code2) v(code3) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(oa1) v(oa2) v(oa3) v(oa4) v(oa5) v(oa6) v(oa7) v(ob1) v(ob2) v(ob3) v(ob4) v(ob5) v(ob6) v(ob7)
.endc
.end
