* out_buf on a sine through vco_buf at the tank's amplitude, the divider chain beside it, bias from the bias block
.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.options method=trap

* SUPPLIES
Vsupply vdd 0 {vdd}
Vout out_vdd 0 {vdd + shift}
Vchain chain_vdd 0 pwl(0 0 0.5n {vdd})

* BIAS
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* TANK STAND-IN: a sine a side through 200 ohm
Vtank_p drive_p 0 sin({vdd} {amplitude} {frequency} 0 0 0)
Vtank_n drive_n 0 sin({vdd} {amplitude} {frequency} 0 0 180)
Rtank_p drive_p p 200
Rtank_n drive_n n 200
Xbuffer p n op on ib_buf vdd 0 vco_buf

* DIVIDER, N = 31
Xdiv op on chain_vdd chain_vdd chain_vdd chain_vdd fb ib_div chain_vdd 0 div_chain
Xflop flop_q flop_qn fb chain_vdd chain_vdd chain_vdd 0 sg13g2_dfrbp_1

* OUTPUT BUFFER, 100 FF A SIDE
Xout op on clk_out clk_outb out_vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 2p 7n 0 2p
wrdata outbuf.txt v(clk_out) v(clk_outb) v(op) v(on) i(vout)
.endc
.end
