bls_tmux off-state leakage onto LINE in test mode with no column selected

* Every line gate, the preset gate and the ICAL gate are off, and LINE sits on PAD through
* the PAD gate. Every output, the spare and every bus share one source that steps across the
* bus range, and the largest PAD current over the sweep is the leakage.
vdd vdd 0 {vdd}
vvb vb 0 {vb}
vvdsr vdsr 0 {vdsr}
vvbb vbb 0 {vbb}
vical ical 0 0.4

vpad padsrc 0 0.6
rpad padsrc pad 1k

vbus bus 0 0.3
vlsel lsel 0 0
vcalen calen 0 0
vpre pre 0 0
vpaden paden 0 {vdd}

xdut bus bus bus bus bus bus bus bus bus bus bus bus bus bus bus bus bus
+ vb vdsr vbb ical pad lsel lsel lsel lsel lsel lsel lsel lsel lsel calen paden pre vdd 0 bls_tmux

.control
dc vbus 0.3 0.8 0.05
let leak = abs(i(vpad)) * 1e12
let leak_pa = vecmax(leak)
let leak_low_pa = leak[0]
let leak_high_pa = leak[length(leak) - 1]
print leak_pa leak_low_pa leak_high_pa
.endc
.end
