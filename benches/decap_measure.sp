* measurement lines of the decap benches, which feed their cell from the source vpwr (dc vdd, ac 1).
* An ideal capacitor on its own source is read by exactly the same lines.

.param standin_ff=100
vstandin standin 0 dc {vdd} ac 1
cstandin standin 0 {standin_ff*1e-15}

.control
* current_na is a magnitude, because ngspice gives a source that delivers current a negative one
op
let current_na = abs(i(vpwr)) * 1e9
print current_na

* capacitance from the imaginary part of the current drawn, C = Im(I) / (2 pi f Vac)
ac dec 20 1meg 10g
let cap = -imag(i(vpwr)) / (2 * pi * frequency) * 1e15
let standin = -imag(i(vstandin)) / (2 * pi * frequency) * 1e15
meas ac cap_10meg_ff find cap at=10meg
meas ac cap_1g_ff find cap at=1g
meas ac standin_10meg_ff find standin at=10meg
meas ac standin_1g_ff find standin at=1g

* the stand-in's error at both frequencies, each judged
let known = @cstandin[capacitance] * 1e15
let standin_error_pct = (standin_10meg_ff / known - 1) * 100
print standin_error_pct
let standin_error_pct = (standin_1g_ff / known - 1) * 100
print standin_error_pct
.endc
