* Folded follower unit cell at the candidate's sizes, node impedance and loop gain at tt
* Run from a run folder: OMP_NUM_THREADS=1 ngspice -b follower_rout.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param ib1=50u ifl=15u ratio=4
vdd vdd 0 1.8

* follower gate at the core level plus VGS of an M1 replica at Ib1
iigr 0 gr {ib1}
xgr gr gr 0 0 sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35
bg g 0 v=0.75+v(gr)

* M1 with its Ib1 source and return sink, drains with their junctions
xm1 d g n n sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 nf=4 ad=10.15 pd=71.16
xib1 d pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=8 ad=46.4 pd=322.32
xsink n nb1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1

* loop probe at the gates of SF and CF, as the loop bench places it
vloop d dg dc 0 ac 0
iloop 0 d dc 0 ac 0

* shunt driver follower with CF across it, floating class-AB pair and its sink, accumulation cap
* across the pair
xsf vdd dg gp gp sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35
xcf gp dg gp gp sky130_fd_pr__pfet_01v8 w=22 l=10
xfp e vbp gp gp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
xfn gp vbn e e sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35
xsk e nbb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1
xcge e gp e e sky130_fd_pr__pfet_01v8 w=40 l=2

* cascoded shunts
xmp pd gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35
xkp n vkp pd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xmn nd e 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
xkn n vkn nd 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35

* cascoded copies into an ideal 0.9 V output
xmpc pdc gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35
xkpc o vkp pdc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xmnc ndc e 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
xknc o vkn ndc 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35
vo o 0 0.9

* Ib1 references at a quarter of the cell current in quarter-width diodes
iib1 pb1 0 {ib1/ratio}
xdp pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1
iib1n vdd nb1 {ib1/ratio}
xdnb nb1 nb1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1
iisk vdd nbb {2*ifl/ratio}
xdn nbb nbb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1

* translinear replicas of the shunts with their cascodes, idle 25 uA in MP and MN
xrp1 rpd rp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.35
xrpk rp vkp rpd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
xrp2 vbp vbp rp rp sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
irp vbp 0 {ifl/ratio}
irn vdd vbn {ifl/ratio}
xrn2 vbn vbn rn rn sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
xrnk rn vkn rnd 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35
xrn1 rnd rn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35

* cascode gate levels
xckp vkp vkp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1
ickp vkp 0 10u
xckn vkn vkn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1
ickn vdd vkn 10u

* node load, the triode pair to a held X, and the 1 A probe
cn n 0 130f
rtriode n x 2.86k
vx x 0 0.75
iprobe n 0 dc 0 ac 1

.control
set num_threads=1
op
let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds1 = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gdssource = @m.xib1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmsf = @m.xsf.msky130_fd_pr__nfet_01v8_lvt[gm]
let gdssf = @m.xsf.msky130_fd_pr__nfet_01v8_lvt[gds]
let gmp = @m.xmp.msky130_fd_pr__pfet_01v8[gm]
let gmn = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]
let idp = @m.xmp.msky130_fd_pr__pfet_01v8[id]
let idn = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
let gmfp = @m.xfp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmfn = @m.xfn.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgate = @m.xmp.msky130_fd_pr__pfet_01v8[cgg] + @m.xmpc.msky130_fd_pr__pfet_01v8[cgg]
let cfeed = @m.xcf.msky130_fd_pr__pfet_01v8[cgg] + @m.xsf.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cdrain = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xib1.msky130_fd_pr__pfet_01v8_lvt[capbd]
let id1 = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "op gm1 $&gm1"
echo "op gds1 $&gds1"
echo "op gds_source $&gdssource"
echo "op gm_sf $&gmsf"
echo "op gds_sf $&gdssf"
echo "op gm_p $&gmp"
echo "op gm_n $&gmn"
echo "op gm_fp $&gmfp"
echo "op gm_fn $&gmfn"
echo "op c_gate $&cgate"
echo "op c_feed $&cfeed"
echo "op c_drain $&cdrain"
echo "op id_p $&idp"
echo "op id_n $&idn"
echo "op id_1 $&id1"
echo "op v_n $&v(n)"
echo "op v_d $&v(d)"
ac dec 20 100 1e9
meas ac z1k find vm(n) at=1e3
meas ac z100m find vm(n) at=1e8
echo "ac z_1k $&z1k"
echo "ac z_100m $&z100m"
destroy all

* loop gain by Tian's method, read by the test from the two files
set wr_singlescale
set wr_vecnames
alter iprobe ac = 0
alter @vloop[acmag] = 1
ac dec 40 1e3 1e11
wrdata loop_v.dat v(d) i(vloop)
destroy all
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1e3 1e11
wrdata loop_i.dat v(d) i(vloop)
.endc
.end
