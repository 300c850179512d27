isetta supply: supply and pin currents of the whole circuit, logic as its kit cells
* Power-down is measured twice, with the pins at the two ends of the input range in each order,
* and each run starts from its own operating point, because the floating ring nodes would take
* milliseconds to relax from a transient start. The first run then wakes at mid-scale, and the
* active current is taken from 400 ns after en rises, once both rings run at every corner.

.param vp_off=0.75 vn_off=0.45

* SUPPLY AND DRIVE
vsup vdd 0 {vdd}
vinp inp_drv 0 PWL(0 {vp_off} 2u {vp_off} 2.001u 0.6)
vinn inn_drv 0 PWL(0 {vn_off} 2u {vn_off} 2.001u 0.6)
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 2.05u 0 2.0501u {vdd})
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

.save i(vsup) i(vinp) i(vinn)

.control
* INP HIGH, INN LOW, THEN WAKE
tran 1n 2.75u 0 0.5n
meas tran idd_a1 avg i(vsup) from=1.0u to=1.5u
meas tran idd_a2 avg i(vsup) from=1.5u to=2.0u
meas tran inp_a1 avg i(vinp) from=1.0u to=1.5u
meas tran inp_a2 avg i(vinp) from=1.5u to=2.0u
meas tran inn_a1 avg i(vinn) from=1.0u to=1.5u
meas tran inn_a2 avg i(vinn) from=1.5u to=2.0u
meas tran idd_on avg i(vsup) from=2.45u to=2.75u
let idd_active_ua = -1e6*idd_on
let pin_a1 = (abs(inp_a1) + abs(inn_a1) + abs(abs(inp_a1) - abs(inn_a1)))/2
let pin_a2 = (abs(inp_a2) + abs(inn_a2) + abs(abs(inp_a2) - abs(inn_a2)))/2
print idd_active_ua
* The next run starts a new plot, so these values are carried in variables.
set idd_a1_val = "$&idd_a1"
set idd_a2_val = "$&idd_a2"
set pin_a1_val = "$&pin_a1"
set pin_a2_val = "$&pin_a2"

* INP LOW, INN HIGH
alterparam vp_off=0.45
alterparam vn_off=0.75
reset
tran 1n 2u 0 2n
meas tran idd_b1 avg i(vsup) from=1.0u to=1.5u
meas tran idd_b2 avg i(vsup) from=1.5u to=2.0u
meas tran inp_b1 avg i(vinp) from=1.0u to=1.5u
meas tran inp_b2 avg i(vinp) from=1.5u to=2.0u
meas tran inn_b1 avg i(vinn) from=1.0u to=1.5u
meas tran inn_b2 avg i(vinn) from=1.5u to=2.0u

* FIGURES
* Each power-down figure is the worse pin order over the second half-window. The first half-window
* is printed beside it to show whether the currents had settled. Nutmeg has no two-argument max.
let idd_pd_na = 1e9*(abs(($idd_a2_val) - idd_b2) - ($idd_a2_val) - idd_b2)/2
let idd_pd_early_na = 1e9*(abs(($idd_a1_val) - idd_b1) - ($idd_a1_val) - idd_b1)/2
let pin_b1 = (abs(inp_b1) + abs(inn_b1) + abs(abs(inp_b1) - abs(inn_b1)))/2
let pin_b2 = (abs(inp_b2) + abs(inn_b2) + abs(abs(inp_b2) - abs(inn_b2)))/2
let iin_pd_na = 1e9*(($pin_a2_val) + pin_b2 + abs(($pin_a2_val) - pin_b2))/2
let iin_pd_early_na = 1e9*(($pin_a1_val) + pin_b1 + abs(($pin_a1_val) - pin_b1))/2
print idd_pd_na idd_pd_early_na iin_pd_na iin_pd_early_na
.endc
.end
