* MBTS multiplier: offset and Vx feedthrough of one mismatch sample, against its own full scale
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential inputs around mid-rail
Vx xdiff 0 0
Vy ydiff 0 0
Exp xp cm xdiff 0 0.5
Exn xn cm xdiff 0 -0.5
Eyp yp cm ydiff 0 0.5
Eyn yn cm ydiff 0 -0.5

* bias from ground, as in the dc bench
Ibias 0 ibias 20u

Cp outp 0 100f
Cn outn 0 100f
Xdut vdd 0 xp xn yp yn outp outn ibias mbts_multiplier

.control
* Vx from -0.3 to 0.3 V at Vy = 0; the sweep holds the point Vx = Vy = 0 itself
dc Vx -0.3 0.3 0.05
let vo = v(outp) - v(outn)
meas dc offset_v find vo at=0
let feedthrough = vecmax(abs(vo - offset_v))

* the sample's own full scale, Vo at Vx = Vy = +0.3 V
alter Vx dc = 0.3
alter Vy dc = 0.3
op
let full_scale = v(outp) - v(outn)

let offset_pct = 100 * dc1.offset_v / full_scale
let feedthrough_pct = 100 * dc1.feedthrough / abs(full_scale)
let full_scale_mv = 1000 * full_scale
print offset_pct feedthrough_pct full_scale_mv
.endc
.end
