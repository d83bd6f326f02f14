* MOSFET and poly resistor characterisation for the sizing table, one corner and device a run
.include header.spice

* saturation devices, one a length
Vgate gate 0 0
Vbody body 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
X1 d1 gate 0 body sky130_fd_pr__@DEVICE@ w=4 l=0.35
X2 d2 gate 0 body sky130_fd_pr__@DEVICE@ w=4 l=0.5
X3 d3 gate 0 body sky130_fd_pr__@DEVICE@ w=10 l=1
X4 d4 gate 0 body sky130_fd_pr__@DEVICE@ w=10 l=2
X5 d5 gate 0 body sky130_fd_pr__@DEVICE@ w=10 l=4

* triode device of the multiplier
Vtgate tgate 0 0
Vtdrain tdrain 0 0
Vtbody tbody 0 0
Xtri tdrain tgate 0 tbody sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* load resistors, body at ground
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Xr1 r1 0 0 sky130_fd_pr__res_high_po_0p35 l=5
Xr2 r2 0 0 sky130_fd_pr__res_high_po_0p35 l=10
Xr3 r3 0 0 sky130_fd_pr__res_high_po_0p35 l=20

* mismatch pair, B gate offset from A gate
Vpgate pgate 0 0
Vpoffset pgateb pgate 0
Vpa pa 0 0
Vpb pb 0 0
Xa pa pgate 0 0 sky130_fd_pr__@DEVICE@ w=4 l=1
Xb pb pgateb 0 0 sky130_fd_pr__@DEVICE@ w=4 l=1

.control
set corner = @CORNER@
set device = @DEVICE@
set polarity = @POLARITY@
set do_sat = @SAT@
set do_tri = @TRI@
set do_res = @RES@
set do_mm = @MM@
set seed = @SEED@

set lengths = ( 0.35 0.5 1 2 4 )
set widths = ( 4 4 10 10 10 )

* sweeps run from 0.3 V below the source to the supply, in device polarity
let sweep_start = -0.3 * $polarity
let sweep_stop = 1.8 * $polarity
let sweep_step = 0.0005 * $polarity

* saturation
if $do_sat = 1
  let vdrain = 0.5 * $polarity
  alter vd1 dc = $&vdrain
  alter vd2 dc = $&vdrain
  alter vd3 dc = $&vdrain
  alter vd4 dc = $&vdrain
  alter vd5 dc = $&vdrain
  foreach vsb @BODIES@
    let vbody = -$polarity * $vsb
    alter vbody dc = $&vbody
    dc vgate $&sweep_start $&sweep_stop $&sweep_step
    set sweep_plot = $curplot
    foreach instance 1 2 3 4 5
      setplot $sweep_plot
      set length = $lengths[$instance]
      set width = $widths[$instance]
      let squares = $width / $length
      let log_current = ln(abs(i(vd$instance)))
      let points = length(log_current)
      set mdev = m.x{$instance}.msky130_fd_pr__{$device}
      foreach density 1e-8 3e-8 1e-7 3e-7 1e-6 3e-6 1e-5 3e-5 1e-4
        setplot $sweep_plot
        let target = ln($density * squares)
        if log_current[0] >= target
          echo "Error: sat $corner $device $length $vsb $density is reached below the sweep start"
        else
          if log_current[points - 1] < target
            echo "omit sat $corner $device $length $vsb $density"
          else
            meas dc vcross when log_current = $&target
            set gate = "$&vcross"
            alter vgate dc = $gate
            op
            let vgs = abs($gate)
            let id = abs(i(vd$instance))
            let error = id / ($density * $width / $length) - 1
            if abs(error) > 1e-3
              echo "Error: sat $corner $device $length $vsb $density op current off by $&error"
            end
            let gm_id = @{$mdev}[gm] / id
            let gds_id = @{$mdev}[gds] / id
            let cgg_area = @{$mdev}[cgg] / ($width * $length)
            let vdsat = abs(@{$mdev}[vdsat])
            echo "sat $corner $device $length $vsb $density $&vgs $&gm_id $&gds_id $&cgg_area $&vdsat"
            destroy $curplot
          end
        end
      end
    end
    destroy $sweep_plot
  end
  alter vgate dc = 0
  alter vbody dc = 0
end

* triode grid of the multiplier device
if $do_tri = 1
  foreach vsb -0.1 0 0.15
    let vbody = -$vsb
    alter vtbody dc = $&vbody
    foreach vds 0.05 0.15 0.29
      alter vtdrain dc = $vds
      foreach vgs 0.40 0.44 0.48 0.52 0.56 0.60 0.64 0.68 0.72 0.76 0.80 0.84 0.88 0.92 0.96 1.00 1.04 1.08 1.12 1.16 1.20
        alter vtgate dc = $vgs
        op
        let id_sq = abs(i(vtdrain)) / 4
        echo "tri $corner nfet_01v8_lvt 1 $vsb $vds $vgs $&id_sq"
        destroy $curplot
      end
    end
  end
  alter vtgate dc = 0
  alter vtdrain dc = 0
  alter vtbody dc = 0
end

* poly resistors at 0.9 V
if $do_res = 1
  alter vr1 dc = 0.9
  alter vr2 dc = 0.9
  alter vr3 dc = 0.9
  op
  let ohms = 0.9 / abs(i(vr1))
  echo "res $corner sky130_fd_pr__res_high_po_0p35 0.35 5 $&ohms"
  let ohms = 0.9 / abs(i(vr2))
  echo "res $corner sky130_fd_pr__res_high_po_0p35 0.35 10 $&ohms"
  let ohms = 0.9 / abs(i(vr3))
  echo "res $corner sky130_fd_pr__res_high_po_0p35 0.35 20 $&ohms"
  destroy $curplot
  alter vr1 dc = 0
  alter vr2 dc = 0
  alter vr3 dc = 0
end

* one mismatch sample of the pair
if $do_mm = 1
  let vdrain = 0.5 * $polarity
  alter vpa dc = $&vdrain
  alter vpb dc = $&vdrain
  dc vpgate $&sweep_start $&sweep_stop $&sweep_step
  let target = ln(1e-6 * 4)
  let log_a = ln(abs(i(vpa)))
  let log_b = ln(abs(i(vpb)))
  meas dc vgate_a when log_a = $&target
  meas dc vgate_b when log_b = $&target
  let delta_vgs = abs(vgate_a) - abs(vgate_b)
  set gate_step = "$&delta_vgs"
  set gate = "$&vgate_a"

  * threshold difference from the model at the saturated point of A
  alter vpgate dc = $gate
  op
  let delta_vt = abs(@m.xa.msky130_fd_pr__{$device}[vth]) - abs(@m.xb.msky130_fd_pr__{$device}[vth])
  set threshold_step = "$&delta_vt"

  * equal overdrive in deep triode, so a threshold difference does not read as a beta difference
  let vdrain = 0.05 * $polarity
  alter vpa dc = $&vdrain
  alter vpb dc = $&vdrain
  alter vpgate dc = $&sweep_stop
  let offset = -$polarity * $threshold_step
  alter vpoffset dc = $&offset
  op
  let current_a = abs(i(vpa))
  let current_b = abs(i(vpb))
  let delta_beta = (current_a - current_b) / (0.5 * (current_a + current_b))
  echo "mmsample $device $seed $threshold_step $&delta_beta $gate_step"
end
.endc
.end
