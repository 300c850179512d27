* known tuning curves for the core V-F post script, kit-free
* Each ring runs at a set frequency on every step of the core bench's plan, with its phase
* continuous across the steps: f_A = 25 MHz + 12 MHz/V x + 4 MHz/V^2 x^2 and f_B = 25 MHz - 12 MHz/V x.
.func fa(x) = {25e6 + 12e6*x + 4e6*x*x}
.func fb(x) = {25e6 - 12e6*x}

* DRIVE
Vinp inp_drv 0 PWL(0n 0.45
+ 490n 0.45 490.2n 0.48 830n 0.48 830.2n 0.51
+ 1170n 0.51 1170.2n 0.54 1510n 0.54 1510.2n 0.57
+ 1850n 0.57 1850.2n 0.6 2190n 0.6 2190.2n 0.63
+ 2530n 0.63 2530.2n 0.66 2870n 0.66 2870.2n 0.69
+ 3210n 0.69 3210.2n 0.72 3550n 0.72 3550.2n 0.75
+ 3890n 0.75)
Vinn inn_drv 0 PWL(0n 0.75
+ 490n 0.75 490.2n 0.72 830n 0.72 830.2n 0.69
+ 1170n 0.69 1170.2n 0.66 1510n 0.66 1510.2n 0.63
+ 1850n 0.63 1850.2n 0.6 2190n 0.6 2190.2n 0.57
+ 2530n 0.57 2530.2n 0.54 2870n 0.54 2870.2n 0.51
+ 3210n 0.51 3210.2n 0.48 3550n 0.48 3550.2n 0.45
+ 3890n 0.45)

* PHASES, in cycles
Bpha pha 0 V=
+ fa(-0.3)*(uramp(time-0e-9)-uramp(time-490e-9)) + fa(-0.24)*(uramp(time-490e-9)-uramp(time-830e-9)) +
+ fa(-0.18)*(uramp(time-830e-9)-uramp(time-1170e-9)) + fa(-0.12)*(uramp(time-1170e-9)-uramp(time-1510e-9)) +
+ fa(-0.06)*(uramp(time-1510e-9)-uramp(time-1850e-9)) + fa(0)*(uramp(time-1850e-9)-uramp(time-2190e-9)) +
+ fa(0.06)*(uramp(time-2190e-9)-uramp(time-2530e-9)) + fa(0.12)*(uramp(time-2530e-9)-uramp(time-2870e-9)) +
+ fa(0.18)*(uramp(time-2870e-9)-uramp(time-3210e-9)) + fa(0.24)*(uramp(time-3210e-9)-uramp(time-3550e-9)) +
+ fa(0.3)*uramp(time-3550e-9)
Bphb phb 0 V=
+ fb(-0.3)*(uramp(time-0e-9)-uramp(time-490e-9)) + fb(-0.24)*(uramp(time-490e-9)-uramp(time-830e-9)) +
+ fb(-0.18)*(uramp(time-830e-9)-uramp(time-1170e-9)) + fb(-0.12)*(uramp(time-1170e-9)-uramp(time-1510e-9)) +
+ fb(-0.06)*(uramp(time-1510e-9)-uramp(time-1850e-9)) + fb(0)*(uramp(time-1850e-9)-uramp(time-2190e-9)) +
+ fb(0.06)*(uramp(time-2190e-9)-uramp(time-2530e-9)) + fb(0.12)*(uramp(time-2530e-9)-uramp(time-2870e-9)) +
+ fb(0.18)*(uramp(time-2870e-9)-uramp(time-3210e-9)) + fb(0.24)*(uramp(time-3210e-9)-uramp(time-3550e-9)) +
+ fb(0.3)*uramp(time-3550e-9)

* RESTORED PHASES
Bra1 ra1 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-0/7))))
Bra2 ra2 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-1/7))))
Bra3 ra3 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-2/7))))
Bra4 ra4 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-3/7))))
Bra5 ra5 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-4/7))))
Bra6 ra6 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-5/7))))
Bra7 ra7 0 V=0.9*(1+tanh(20*sin(2*pi*(v(pha)-6/7))))
Brb1 rb1 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-0/7))))
Brb2 rb2 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-1/7))))
Brb3 rb3 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-2/7))))
Brb4 rb4 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-3/7))))
Brb5 rb5 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-4/7))))
Brb6 rb6 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-5/7))))
Brb7 rb7 0 V=0.9*(1+tanh(20*sin(2*pi*(v(phb)-6/7))))

.control
set num_threads=1
set filetype=binary
tran 0.1n 3.89u 0 0.1n
write core_vf.raw v(inp_drv) v(inn_drv) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(ra6) v(ra7) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) v(rb6) v(rb7)
.endc
.end
