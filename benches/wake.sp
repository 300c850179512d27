isetta wake: from power-down to valid codes at +0.8 of full scale
* SUPPLY AND DRIVE
vsup board 0 {vdd}
xpackage board vdd package
.include package.spice
vinp inp_drv 0 0.72
vinn inn_drv 0 0.48
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 20n 0 20.1n {vdd})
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

.save v(en) v(gclk) v(xtop.xsample.clk_even) v(xtop.xsample.clk_odd) v(valid) v(code0) v(code1) v(code2) v(code3) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
* The step is capped at 0.2 ns. Steps of 0.45 ns taken while a sampled phase fell flipped
* the slave latch of its sampler with the clock low, and the word lost a count.
.tran 0.1n 1.9u 0 0.2n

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
write wake.raw v(en) v(gclk) v(xtop.xsample.clk_even) v(xtop.xsample.clk_odd) v(valid) v(code0) v(code1) v(code2) v(code3) v(xtop.ra1) v(xtop.ra2) v(xtop.ra3) v(xtop.ra4) v(xtop.ra5) v(xtop.ra6) v(xtop.ra7) v(xtop.rb1) v(xtop.rb2) v(xtop.rb3) v(xtop.rb4) v(xtop.rb5) v(xtop.rb6) v(xtop.rb7)
.endc
.end
