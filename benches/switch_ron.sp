mdac1 sampling switch on-resistance

VDD vdda 0 {vdd}

* input and calibration gates of mdac1, 100 fF unit and 200 fF feedback sizes
VS a 0 0.9
VBU unit a 1m
XUNIT a unit vdda 0 vdda 0 tgate wn=6 wp=8
VBF fb a 1m
XFB a fb vdda 0 vdda 0 tgate wn=12 wp=16

.control
dc VS 0.6 1.2 0.005
let ron_unit = 1m / abs(i(VBU))
let ron_fb = 1m / abs(i(VBF))
meas dc unit_ohm max ron_unit
meas dc unit_at max_at ron_unit
meas dc fb_ohm max ron_fb
let worst = unit_ohm
if fb_ohm > worst
  let worst = fb_ohm
end
echo "ron_max_ohm = $&worst"
.endc
.end
