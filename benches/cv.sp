wescgm core large-signal c-v against vt

vdd vdd 0 {vdd}
.param amp=0.3 vfrac=0
vvt vt 0 {vfrac*vdd}
vb0 b0 0 {vdd}
vb1 b1 0 0
xg vdd 0 vg vb vbh vref vco_gbias
* the tail held by a current source, the coil left out
itail tail 0 1m
ctail tail 0 4p
vp tp 0 dc {vdd} sin({vdd} {amp} 800e6)
vn tn 0 dc {vdd} sin({vdd} {-amp} 800e6)
xcore tp tn tail gp gn vg vb vbh vt b0 b1 wp wn vdd 0 vco_core
* well junctions, as in vco_analog
xdwp 0 wp sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001
xdwn 0 wn sky130_fd_pr__model__parasitic__diode_ps2dn area=16700 perim=0.001

.control
set num_threads=1
let w = 2*pi*800e6
foreach a 0.3 1.0
  alterparam amp = $a
  let c0 = -1
  foreach f 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1
    alterparam vfrac = $f
    reset
    tran 5p 15n 5n
    let q = -i(vp)*cos(w*time)
    meas tran qi integ q from=5n to=15n
    let c = 2*qi/(10e-9*w*$a)*1e12
    echo "cv $a $f $&c"
    if c0 < 0
      let c0 = c
    end
  end
  let swing = c0 - c
  if $a eq 0.3
    echo "cv_swing_low_pf = $&swing"
    set lowpf = $&swing
  else
    echo "cv_swing_high_pf = $&swing"
    set highpf = $&swing
  end
end
let worse = $lowpf
if $highpf < $lowpf
  let worse = $highpf
end
echo "cv_swing_pf = $&worse"
.endc
.end
