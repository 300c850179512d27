isetta supply: supply and pin currents of the whole circuit, logic as its kit cells
* Power-down is measured with the pins at the two ends of the input range in each order, and the
* active current at mid-scale: three runs, each from its own operating point. The floating ring
* nodes would take milliseconds to relax from a transient start. Every window is a whole number
* of clock periods from a rising clock edge, so each holds as many rising as falling edges.

* The runs change these through alterparam: the pins, and en held low or rising at 20 ns.
.param vp_off=0.75 vn_off=0.45 en_on=0

* SUPPLY AND DRIVE
* The current is read at the macro's pin, behind the package and its decap, because the board
* current of a power-down window settles only as the decap's charge does.
vsup board 0 {vdd}
xpackage board vdd_pin package
.include package.spice
* pin current meter, turned to read negative as a supply does
vpin vdd vdd_pin 0
vinp inp_drv 0 {vp_off}
vinn inn_drv 0 {vn_off}
rinp inp_drv inp 500
rinn inn_drv inn 500
ven en_drv 0 PWL(0 0 20n 0 20.1n {vdd*en_on})
ren en_drv en 50
vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_drv clk 50

* CIRCUIT
xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 gclk en_fdc vdd 0 isetta_top
xfdc gclk code0 code1 code2 code3 en_fdc qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 valid 0 vdd isetta_fdc

* OUTPUT LOAD
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
cvalid valid 0 5f

.include ../ip/isetta_top.spice

.save i(vpin) i(vinp) i(vinn)

.control
* POWER-DOWN: INP HIGH, INN LOW
* The step may be 2 ns: only the clock edges move, and they set their own steps.
tran 1n 0.602u 0 2n
meas tran idd_a1 avg i(vpin) from=0.202u to=0.402u
meas tran idd_a2 avg i(vpin) from=0.402u to=0.602u
meas tran inp_a1 avg i(vinp) from=0.202u to=0.402u
meas tran inp_a2 avg i(vinp) from=0.402u to=0.602u
meas tran inn_a1 avg i(vinn) from=0.202u to=0.402u
meas tran inn_a2 avg i(vinn) from=0.402u to=0.602u
let pin_a1 = (abs(inp_a1) + abs(inn_a1) + abs(abs(inp_a1) - abs(inn_a1)))/2
let pin_a2 = (abs(inp_a2) + abs(inn_a2) + abs(abs(inp_a2) - abs(inn_a2)))/2
* The next run starts a new plot, so these values are carried in variables.
set idd_a1_val = "$&idd_a1"
set idd_a2_val = "$&idd_a2"
set pin_a1_val = "$&pin_a1"
set pin_a2_val = "$&pin_a2"

* POWER-DOWN: INP LOW, INN HIGH
alterparam vp_off=0.45
alterparam vn_off=0.75
reset
tran 1n 0.602u 0 2n
meas tran idd_b1 avg i(vpin) from=0.202u to=0.402u
meas tran idd_b2 avg i(vpin) from=0.402u to=0.602u
meas tran inp_b1 avg i(vinp) from=0.202u to=0.402u
meas tran inp_b2 avg i(vinp) from=0.402u to=0.602u
meas tran inn_b1 avg i(vinn) from=0.202u to=0.402u
meas tran inn_b2 avg i(vinn) from=0.402u to=0.602u
let pin_b1 = (abs(inp_b1) + abs(inn_b1) + abs(abs(inp_b1) - abs(inn_b1)))/2
let pin_b2 = (abs(inp_b2) + abs(inn_b2) + abs(abs(inp_b2) - abs(inn_b2)))/2
set idd_b1_val = "$&idd_b1"
set idd_b2_val = "$&idd_b2"
set pin_b1_val = "$&pin_b1"
set pin_b2_val = "$&pin_b2"

* ACTIVE: WAKE AT MID-SCALE
* en rises at 20 ns; the window starts 400 ns later, once both rings run at every corner.
alterparam vp_off=0.6
alterparam vn_off=0.6
alterparam en_on=1
reset
tran 1n 0.722u 0 0.5n
meas tran idd_on avg i(vpin) from=0.422u to=0.722u

* FIGURES
* Each power-down figure is the worse pin order over the second window. The first window is
* printed beside it to show whether the currents had settled. Nutmeg has no two-argument max.
let idd_active_ua = -1e6*idd_on
let idd_pd_na = 1e9*(abs(($idd_a2_val) - ($idd_b2_val)) - ($idd_a2_val) - ($idd_b2_val))/2
let idd_pd_early_na = 1e9*(abs(($idd_a1_val) - ($idd_b1_val)) - ($idd_a1_val) - ($idd_b1_val))/2
let iin_pd_na = 1e9*(($pin_a2_val) + ($pin_b2_val) + abs(($pin_a2_val) - ($pin_b2_val)))/2
let iin_pd_early_na = 1e9*(($pin_a1_val) + ($pin_b1_val) + abs(($pin_a1_val) - ($pin_b1_val)))/2
print idd_active_ua idd_pd_na idd_pd_early_na iin_pd_na iin_pd_early_na
.endc
.end
