* AUREL loop gain with the chopper held, loop broken at FB and at CMP
* Phase is continuous from 10 Hz, so a margin below zero shows as such.
* Four copies of the regulator share the supply and pin drivers: FB broken with
* voltage and with current injection, then CMP the same way. Each pair gives the
* loop gain by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), which holds
* whatever the impedances on either side of the break.
* The logic is left out and boost held low, as it is once start-up is over.

.include build/spice/aurel_ldo_open.spice

* one regulator on its own pin impedances, its loop split at FB and CMP
.subckt loop_copy vin clk_src en_src range_src boost vout fb_ea fb_div cmp_ea cmp_fb
VREFSRC vref_src 0 0.6
.include bench/sources.inc
XLDO vin 0 vout vref clk en range boost fb_ea fb_div cmp_ea cmp_fb aurel_ldo_open
.ends loop_copy

VIN vin 0 {vdd}
VCLK clk_src 0 {phase*vdd}
VEN en_src 0 {vdd}
VRANGE range_src 0 0
VBOOST boost_src 0 0
RBOOST boost_src boost 1k

* FB break
X1 vin clk_src en_src range_src boost vout1 fbx1 fby1 cmp1 cmp1 loop_copy
VINJ1 fbx1 fby1 dc 0 ac 1
ILOAD1 vout1 0 10u
X2 vin clk_src en_src range_src boost vout2 fbx2 fby2 cmp2 cmp2 loop_copy
VAM2 fbx2 fby2 dc 0
IINJ2 0 fbx2 dc 0 ac 1
ILOAD2 vout2 0 10u

* CMP break
X3 vin clk_src en_src range_src boost vout3 fb3 fb3 cmpx3 cmpy3 loop_copy
VINJ3 cmpx3 cmpy3 dc 0 ac 1
ILOAD3 vout3 0 10u
X4 vin clk_src en_src range_src boost vout4 fb4 fb4 cmpx4 cmpy4 loop_copy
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
