* AUREL divider ratio alone, VOUT forced to 1.2 V
Xfb vout fb cmp x normal 0 aurel_fb
VOUT vout 0 1.2
* the amplifier's input holds FB with nothing but its gate and switch capacitance
VCMP cmp 0 0.3
VX x 0 0.5
VNORMAL normal 0 0

.control
set num_threads=1
op
let ratio = v(fb)/v(vout)
let error = 1.2e3*(0.5/ratio - 1)
print ratio
echo "error_mv = $&error"
.endc
.end
