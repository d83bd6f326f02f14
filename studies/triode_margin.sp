* Triode margin of M5 at the worst point of the DC surface, pair driven by ideal sources
* Run: ngspice -b triode_margin.sp, after setting the .lib corner, .temp and .param line as for triode_core.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vc=0.855 vgc=1.625 vbody=0.705 gx=0.7 gy=0.5

* Vx = +0.3 V puts the drain of M5 at the highest terminal and Vy = -0.3 V its gate at the lowest level
Vx vx 0 0.3
Vy vy 0 -0.3
Bx x 0 V = vc + gx*v(vx)/2
Bs5 s5 0 V = vc - gx*v(vx)/2
Bg5 g5 0 V = vgc + gy*v(vy)/2
Vb body 0 {vbody}
XM5 x g5 s5 body sky130_fd_pr__nfet_01v8_lvt W=2 L=1

.control
set num_threads=1
op
let overdrive = @m.xm5.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
let vds = @m.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vth = @m.xm5.msky130_fd_pr__nfet_01v8_lvt[vth]
let drain_overdrive = overdrive - vds
print vth overdrive vds drain_overdrive vdsat
.endc
.end
