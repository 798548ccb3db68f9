noise of an rc low pass at 27 C: 4kTR below its pole, kT/C in all
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.temp 27
.control

* the bench's band, far below the pole at 159 kHz
noise v(out) v1 dec 10 0.1 10
setplot noise1
print onoise_spectrum
setplot noise2
print onoise_total

* the whole, the band of the pole and eight decades past it
noise v(out) v1 dec 20 1 1e10
setplot noise4
let whole = onoise_total
print whole
.endc
.end
