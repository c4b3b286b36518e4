* AUREL loop gain with the chopper held, loop broken at FB and at CMP, one range and load
* scripts/loop_bench.py runs this deck once for each load, with .param range and load and
* the node voltages that the same copies settled at after a start-up from EN low as
* .nodeset, because the operating-point search alone lands in an unfinished start-up.
* Phase is continuous from 10 Hz, so a margin below zero shows as such.
* Each break gives the loop gain by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2),
* which holds whatever the impedances on either side of the break.
.include bench/loop.inc
VEN en_src 0 {vdd}
VRANGE range_src 0 {range*vdd}
VBOOST boost_src 0 0
ILOAD1 vout1 0 {load}
ILOAD2 vout2 0 {load}
ILOAD3 vout3 0 {load}
ILOAD4 vout4 0 {load}

.control
set num_threads=1
op

* the state linearised about must regulate
echo "op_g = $&v(x1.xldo.g)"
echo "op_x = $&v(x1.xldo.x)"
foreach copy vout1 vout2 vout3 vout4
  let level = v($copy)
  echo "op_$copy = $&level"
  if abs(level - 1.2) > 0.05
    echo "$copy off its level at the operating point"
    quit 1
  end
end

ac dec 40 10 100meg
let tv = -v(fby1)/v(fbx1)
let ti = i(vam2)/(1 - i(vam2))
let tfb = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(cmpy3)/v(cmpx3)
let ti = i(vam4)/(1 - i(vam4))
let tcmp = (tv*ti - 1)/(tv + ti + 2)
let mfb = db(tfb)
let mcmp = db(tcmp)
let pfb = cph(tfb)*180/pi
let pcmp = cph(tcmp)*180/pi
meas ac fcfb when mfb=0 fall=last
meas ac phfb find pfb at=fcfb
meas ac fccmp when mcmp=0 fall=last
meas ac phcmp find pcmp at=fccmp
let pmfb = 180 + phfb
let pmcmp = 180 + phcmp
echo "fc_fb_hz = $&fcfb"
echo "pm_fb_deg = $&pmfb"
echo "fc_cmp_hz = $&fccmp"
echo "pm_cmp_deg = $&pmcmp"

* gain and phase of both breaks for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_ac.dat mfb pfb mcmp pcmp
.endc
.end
