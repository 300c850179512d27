isetta supply: supply and pin currents of the whole circuit, logic as its kit cells
* The circuit starts in power-down from its operating point with the clock running, so the first
* window sees settled leakage. It then wakes at mid-scale and converts.

* SUPPLY AND DRIVE
vsup vdd 0 {vdd}
vinp inp_drv 0 0.6
vinn inn_drv 0 0.6
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 300n 0 300.1n {vdd})
ren en_drv en 50
vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_drv clk 50

* CIRCUIT
xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 gclk en_fdc vdd 0 isetta_top
xfdc gclk en_fdc qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 code0 code1 code2 code3 valid vdd 0 isetta_fdc

* OUTPUT LOAD
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
cvalid valid 0 5f

.include ../ip/isetta_top.spice

.tran 0.1n 1.5u

* POWER-DOWN
.meas tran idd_off avg i(vsup) from=100n to=280n
.meas tran iinp_off avg i(vinp) from=100n to=280n
.meas tran iinn_off avg i(vinn) from=100n to=280n
.meas tran idd_pd_na param='-idd_off*1e9'
.meas tran iin_pd_na param='max(abs(iinp_off), abs(iinn_off))*1e9'

* CONVERTING AT MID-SCALE
.meas tran idd_on avg i(vsup) from=1.0u to=1.5u
.meas tran idd_active_ua param='-idd_on*1e6'
.meas tran valid_at when v(valid)={vdd/2} rise=1
.end
