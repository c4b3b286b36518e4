* AUREL loop gain with the chopper held, loop broken at FB and at CMP
* Phase is continuous from 10 Hz, so a margin below zero shows as such.
* Four copies of the regulator share the supply and pin drivers: FB broken with
* voltage and with current injection, then CMP the same way. Each pair gives the
* loop gain by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), which holds
* whatever the impedances on either side of the break.
* The logic is left out: boost is held low, as it is once start-up is over.

.subckt regulator_open vin clk en range boost vout fb_ea fb_div cmp_ea cmp_fb
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
CREF vref 0 2p
Xbias vin 0 en range boost vbp vcp vcn vbn normal strong bias_ok aurel_bias
Xclk vin 0 clk bias_ok p1 p1b p2 p2b aurel_clk
Xea vin 0 bias_ok vref fb_ea x cmp_ea p1 p1b p2 p2b vbp vcp vcn vbn aurel_ea
Xdrv vin 0 bias_ok normal x g vout vbn aurel_drv
Xfb vout fb_div cmp_fb x normal 0 aurel_fb
Cw_x x 0 20f
Cw_g g 0 40f
Cw_cmp cmp_ea 0 15f
Cw_fb fb_ea 0 15f
Cw_bias_ok bias_ok 0 10f
Cw_normal normal 0 10f
* the logic's clock input on p2
Cw_p2 p2 0 5f
.ends regulator_open

VIN vin 0 {vdd}
VCLK clk_src 0 {phase*vdd}
RCLK clk_src clk 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VRANGE range_src 0 0
RRANGE range_src range 1k
VBOOST boost_src 0 0
RBOOST boost_src boost 1k

* FB break
X1 vin clk en range boost vout1 fbx1 fby1 cmp1 cmp1 regulator_open
VINJ1 fbx1 fby1 dc 0 ac 1
ILOAD1 vout1 0 10u
X2 vin clk en range boost vout2 fbx2 fby2 cmp2 cmp2 regulator_open
VAM2 fbx2 fby2 dc 0
IINJ2 0 fbx2 dc 0 ac 1
ILOAD2 vout2 0 10u

* CMP break
X3 vin clk en range boost vout3 fb3 fb3 cmpx3 cmpy3 regulator_open
VINJ3 cmpx3 cmpy3 dc 0 ac 1
ILOAD3 vout3 0 10u
X4 vin clk en range boost vout4 fb4 fb4 cmpx4 cmpy4 regulator_open
VAM4 cmpx4 cmpy4 dc 0
IINJ4 0 cmpx4 dc 0 ac 1
ILOAD4 vout4 0 10u

.control
set num_threads=1
op
set vsupply = "$&v(vin)"

* worst margins are kept in variables, which outlive each analysis's plot
set pm_eco_fb = 360
set pm_eco_cmp = 360
set pm_normal_fb = 360
set pm_normal_cmp = 360
set fc_eco_max = 0
set fc_normal_max = 0
set loads_eco = ( 10u 50u 200u )
set loads_normal = ( 10u 100u 1m 3m )

* range 0 is eco, 1 is normal
foreach range 0 1
  if $range = 1
    alter vrange dc = $vsupply
    set loads = ( $loads_normal )
  else
    set loads = ( $loads_eco )
  end
  foreach load $loads
    alter iload1 dc = $load
    alter iload2 dc = $load
    alter iload3 dc = $load
    alter iload4 dc = $load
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
    echo "range $range load $load: fc_fb $&fcfb Hz pm_fb $&pmfb deg, fc_cmp $&fccmp Hz pm_cmp $&pmcmp deg"
    if $range = 0
      if pmfb < $pm_eco_fb
        set pm_eco_fb = "$&pmfb"
      end
      if pmcmp < $pm_eco_cmp
        set pm_eco_cmp = "$&pmcmp"
      end
      if fcfb > $fc_eco_max
        set fc_eco_max = "$&fcfb"
      end
    else
      if pmfb < $pm_normal_fb
        set pm_normal_fb = "$&pmfb"
      end
      if pmcmp < $pm_normal_cmp
        set pm_normal_cmp = "$&pmcmp"
      end
      if fcfb > $fc_normal_max
        set fc_normal_max = "$&fcfb"
      end
    end
  end
end

* the smaller margin of the two breaks
let pm_eco = min($pm_eco_fb, $pm_eco_cmp)
let pm_normal = min($pm_normal_fb, $pm_normal_cmp)
* local loop damping from its margin, by the second-order rule zeta = PM/100
let zeta_eco = $pm_eco_cmp/100
let zeta_normal = $pm_normal_cmp/100
echo "pm_eco_deg = $&pm_eco"
echo "pm_normal_deg = $&pm_normal"
echo "pm_eco_fb_deg = $pm_eco_fb"
echo "pm_eco_cmp_deg = $pm_eco_cmp"
echo "pm_normal_fb_deg = $pm_normal_fb"
echo "pm_normal_cmp_deg = $pm_normal_cmp"
echo "zeta_local_eco = $&zeta_eco"
echo "zeta_local_normal = $&zeta_normal"
echo "fc_eco_max_hz = $fc_eco_max"
echo "fc_normal_max_hz = $fc_normal_max"
.endc
.end
