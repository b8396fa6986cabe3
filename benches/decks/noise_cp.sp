* pump noise in lock-like bias: up and dn both on, output and C1 node held at the lock voltage
.include header.spice
.include cells.spice
.include params.spice
.csparam fstart={fstart}
.csparam fstop={fstop}

Vsupply vdd 0 {vdd}

* BIAS, WITH THE OTHER BLOCKS' MIRROR INPUTS AS LOADS
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5

* PUMP AT THE TRIMMED CODE, BOTH SWITCHES ON
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vforce force 0 0
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vicp2 icp2 0 {icp2}
Vicp3 icp3 0 {icp3}
Vicp4 icp4 0 {icp4}
Xcp up upb dn dnb out c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vdd 0 cp

* OUTPUT HELD: its noise current is what the filter would get
Vout out 0 dc {vlock} ac 1
Vc1 c1 0 {vlock}
Hout s 0 Vout 1

.control
op
let icp_net_ua = i(vout) * 1e6
print icp_net_ua
noise v(s) vout dec 10 $&fstart $&fstop
setplot previous
set wr_singlescale
wrdata noise_cp.txt onoise_spectrum
.endc
.end
