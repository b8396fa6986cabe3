* divider chain behind vco_buf, the tank replaced by an ideal sine of swept amplitude on vco_buf's inputs
.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.options method=trap

* SUPPLIES
* The chain and its loads ramp up from zero after the operating point: with the clock at its crossing
* the dividers are rings with no stable DC state.
Vsupply vdd 0 {vdd}
Vchain chain_vdd 0 pwl(0 0 0.5n {vdd})
Vdiv4 div4_vdd 0 pwl(0 0 0.5n {vdd})
Vlogic logic_vdd 0 pwl(0 0 0.5n {vdd})

* BIAS
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* TANK STAND-IN
* Each side swings half the tank's amplitude about vdd, where the coil's centre tap holds the tank.
Vtank_p p 0 sin({vdd} {amplitude} {frequency} 0 0 0)
Vtank_n n 0 sin({vdd} {amplitude} {frequency} 0 0 180)
Xbuffer p n ip in ib_buf vdd 0 vco_buf
Xout ip in clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* CHAIN
Vp0 p0 0 pwl(0 0 0.5n {vdd * p0})
Vp1 p1 0 pwl(0 0 0.5n {vdd * p1})
Vp2 p2 0 pwl(0 0 0.5n {vdd * p2})
Vp3 p3 0 pwl(0 0 0.5n {vdd * p3})
Xdiv ip in p0 p1 p2 p3 fb ib_div chain_vdd 0 div_chain

* FB LOADS
Xpfd_flop pfd_q pfd_qn fb logic_vdd logic_vdd logic_vdd 0 sg13g2_dfrbp_1
Xdiv4 fb fb4 q0 q1 div4_vdd 0 tspc_div4
Cwire_fb fb 0 10f
Cload_fb4 fb4 0 12f
Cload_q0 q0 0 12f
Cload_q1 q1 0 12f

.tran {step} {stop} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.txt v(p) v(n) v(ip) v(in) v(fb) v(fb4) v(q0) v(q1) v(xdiv.clock2_p) v(xdiv.clock2_n) v(xdiv.mod2_p) v(xdiv.mod2_n) v(xdiv.clock3_p) v(xdiv.clock3_n) v(xdiv.clock3) v(xdiv.mod3) v(xdiv.mod3_p) v(xdiv.mod3_n) i(vchain) i(vdiv4)
.endc
.end
