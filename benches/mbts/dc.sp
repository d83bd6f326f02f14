* MBTS multiplier: dc surface of Vx and Vy from -0.3 V to 0.3 V, written to dc_surface.dat
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential inputs around mid-rail
Vx xdiff 0 0
Vy ydiff 0 0
Exp xp cm xdiff 0 0.5
Exn xn cm xdiff 0 -0.5
Eyp yp cm ydiff 0 0.5
Eyn yn cm ydiff 0 -0.5

* bias from ground, so i(vdd) is the block's own supply current
Ibias 0 ibias 20u

Cp outp 0 100f
Cn outn 0 100f
Xdut vdd 0 xp xn yp yn outp outn ibias mbts_multiplier

.control
* Vx is the inner sweep, so each point starts from its neighbour's solution
dc Vx -0.3 0.3 0.05 Vy -0.3 0.3 0.05

let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
let vo = v(outp) - v(outn)
let isupply = -i(vdd)

* one header line "vx vy vo isupply", then one point a line
set wr_singlescale
set wr_vecnames
set numdgt = 10
setscale vx
wrdata dc_surface.dat vy vo isupply
.endc
.end
