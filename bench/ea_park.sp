aurel_ea with EN low: X park level and supply current
.param iu=100n vshift_n=0.2 vshift_p=0.25

VIN vin 0 {vdd}
Vsupply vin vin_ea 0

* bias lines at their off rails, as aurel_bias leaves them with EN low
Rbn vbn 0 10k
Rcn vcn 0 10k
Rbp vbp vin 10k
Rcp vcp vin 10k

* EN low, clock resting in phase A
Ren en 0 1k
Rp1 p1 vin 1k
Rp1b p1b 0 1k
Rp2 p2 0 1k
Rp2b p2b vin 1k

Vref vref_src 0 0.6
Rref vref_src vref 10k
Cref vref 0 2p
Rfb fb 0 250k

* X load: driver gate, Cx with Rx
XDRV vin x 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCX1 x cx_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCX2 x cx_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRX cx_mid 0 0 sky130_fd_pr__res_high_po w=1 l=100

Vout vout 0 0
XCC cmp vout sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* eco legs
Vstrong strong 0 0

XEA vin_ea 0 en vref fb x cmp p1 p1b p2 p2b vbp vcp vcn vbn strong aurel_ea

.control
set num_threads=1
op
echo "ea_x_park = $&v(x)"
let ipark = abs(i(vsupply))*1e9
echo "ea_supply_en_low_na = $&ipark"
.endc
.end
