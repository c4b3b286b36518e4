* AUREL model bench, noise of the divider alone at FB, VOUT held at 1.2 V
XFB vout fb cmp x normal 0 aurel_fb
VOUTSRC vout 0 dc 1.2 ac 1
VNORMAL normal 0 0
RX x 0 1g
RCMP cmp 0 1g

.control
set num_threads=1
op
let current = -i(voutsrc)
let level = v(fb)
echo "divider_current_a = $&current"
echo "divider_fb_v = $&level"
noise v(fb) VOUTSRC dec 1 1k 10k
setplot noise1
let density = onoise_spectrum[0]
echo "divider_density_v = $&density"
.endc
.end
