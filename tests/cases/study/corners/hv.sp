study runner test: an HV NMOS diode, which needs the kit's HV models
* ------------------------------------------------------------------------
* hv.sp    HV NMOS diode at the low corner
* ------------------------------------------------------------------------
.include corner.inc
V1 in 0 {vdd}
X1 in in 0 0 sg13_hv_nmos w=0.30u l=1.00u
.control
op
let id_ua = -1e6 * i(v1)
print id_ua
.endc
.end
