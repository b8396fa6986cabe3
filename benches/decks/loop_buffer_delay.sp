* loop: delay of the reference's kit buffer into the pfd, rising
.include header.spice
.include stdcells.spice
.include cells.spice
.options method=trap

Vsupply vdd 0 {vdd}
Vsource ref_ideal 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n 2)
* through the same 1 k as in whole_loop.sp, so that the delay read here is the one the loop runs see
Rref ref_ideal ref_in 1k
Xrefbuf ref ref_in vdd 0 sg13g2_buf_1
Vfb fb 0 0
Xpfd ref fb up upb dn dnb vdd 0 pfd

.control
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 1p
wrdata buffer_delay.txt v(ref_ideal) v(ref)
.endc
.end
