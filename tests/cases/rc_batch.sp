* rc reference for the raw reader
V1 a 0 PULSE(0 1.8 10n 2n 2n 20n 50n)
R1 a b 1k
C1 b 0 5p
.options num_threads=1
.save v(a) v(b)
.tran 0.5n 100n
.end
