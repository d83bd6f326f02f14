* MBTS multiplier: small-signal bandwidth from each input port, and the output resistance of CSF_B at S5
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential inputs around mid-rail
Vx xdiff 0 dc 0 ac 0
Vy ydiff 0 dc 0.3 ac 0
Exp xp cm xdiff 0 0.5
Exn xn cm xdiff 0 -0.5
Eyp yp cm ydiff 0 0.5
Eyn yn cm ydiff 0 -0.5

Ibias 0 ibias 20u

* probe currents, off except in their own runs
Is5 0 xdut.s5 dc 0 ac 0
Iop 0 outp dc 0 ac 0
Ion 0 outn dc 0 ac 0

Cp outp 0 100f
Cn outn 0 100f
Xdut vdd 0 xp xn yp yn outp outn ibias mbts_multiplier

.control
set num_threads = 1

* Vx port, Vy at 0.3 V
alter Vx ac = 1
ac dec 50 100k 10g
let gain = abs(v(outp) - v(outn))
let gain_db = db(gain)
meas ac gain_x_low find gain_db at=100k
let edge_x = gain_x_low - 3
meas ac bandwidth_x when gain_db = edge_x fall = 1
meas ac peak_x max gain_db
let bandwidth_x_mhz = bandwidth_x / 1e6
let peaking_x_db = peak_x - gain_x_low
let gain_x = 10^(gain_x_low/20)
print bandwidth_x_mhz peaking_x_db gain_x

* Vy port, Vx at 0.3 V
alter Vx ac = 0
alter Vx dc = 0.3
alter Vy dc = 0
alter Vy ac = 1
ac dec 50 100k 10g
let gain = abs(v(outp) - v(outn))
let gain_db = db(gain)
meas ac gain_y_low find gain_db at=100k
let edge_y = gain_y_low - 3
meas ac bandwidth_y when gain_db = edge_y fall = 1
meas ac peak_y max gain_db
let bandwidth_y_mhz = bandwidth_y / 1e6
let peaking_y_db = peak_y - gain_y_low
let gain_y = 10^(gain_y_low/20)
print bandwidth_y_mhz peaking_y_db gain_y

* impedance at S5 with 1 A of ac current, inputs at Vx = Vy = 0
alter Vy ac = 0
alter Vx dc = 0
alter Is5 ac = 1
ac dec 50 100k 10g
let zs5 = abs(v(xdut.s5))
meas ac zs5_low find zs5 at=100k
meas ac zs5_100m find zs5 at=100meg
let rout_s5_ohm = zs5_low
let zout_s5_100mhz_ohm = zs5_100m
print rout_s5_ohm zout_s5_100mhz_ohm

* output pole: differential current into the outputs, so v(outp) - v(outn) is the load of one side
alter Is5 ac = 0
alter Iop ac = 0.5
alter Ion ac = -0.5
ac dec 100 100k 10g
let zout = abs(v(outp) - v(outn))
meas ac zout_low find zout at=100k
let edge_out = zout_low / sqrt(2)
meas ac output_pole when zout = edge_out fall = 1
let output_pole_mhz = output_pole / 1e6
let r_out_ohm = zout_low
print output_pole_mhz r_out_ohm
.endc
.end
