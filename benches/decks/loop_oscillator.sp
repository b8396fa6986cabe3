* loop fit: oscillator, buffers and divider chain at N = 31, one band and tuning voltage
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLY AND CONTROLS
Vsupply vdd 0 {vdd}
Vb0 b0 0 {vdd*band_0}
Vb1 b1 0 {vdd*band_1}
Vb2 b2 0 {vdd*band_2}
Vtune tune_source 0 dc {vtune} ac 1
Rtune tune_source vtune 100

* BIAS, THE PUMP'S MIRROR INPUT AS LOAD
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4

* OSCILLATOR AND OUTPUT, AS IN NESKO_PLL
Xcoil tank_p tank_n vdd coil
Xcore tank_p tank_n vtune b0 b1 b2 vvar1 vvar2 vvar3 ib_vco vdd 0 vco_core
Xbuf tank_p tank_n vco_p vco_n ib_buf vdd 0 vco_buf
Xout vco_p vco_n clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f
Coutb clk_outb 0 100f

* DIVIDER AT N = 31, FB LOADED BY THE PFD'S FLIP-FLOP AND TSPC_DIV4
* The chain is powered up after the operating point, as in its own bench: an operating point found by
* source stepping can leave it in a state that never divides and loads vco_buf differently.
Vchain chain_vdd 0 pwl(0 0 0.2n 0 0.7n {vdd})
Xdiv vco_p vco_n chain_vdd chain_vdd chain_vdd chain_vdd fb ib_div chain_vdd 0 div_chain
Xpfd_flop pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
Xdiv4 fb fb4 q0 q1 vdd 0 tspc_div4
Cfb4 fb4 0 12f
Cq0 q0 0 12f
Cq1 q1 0 12f

* KICK
Ikick tank_p tank_n pulse(0 2m 0.1n 10p 10p 60p 1)

.csparam tstop={tstop}
.csparam tstart={tstart}
.control
op
* every node's operating point: the whole loop starts from it
print all > state.txt
ac lin 1 1meg 1meg
let c_vtune = abs(imag(i(vtune)))/(2*pi*1e6)
print c_vtune
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n) v(vco_p) v(vco_n) v(fb) v(xdiv.clock2_p) v(xdiv.clock2_n) v(xdiv.clock3_p) v(xdiv.clock3_n) v(xdiv.clock3) v(xdiv.mod3)
tran 3p $&tstop $&tstart 3p
let tank = v(tank_p) - v(tank_n)
let clock2 = v(xdiv.clock2_p) - v(xdiv.clock2_n)
let clock3_diff = v(xdiv.clock3_p) - v(xdiv.clock3_n)
let input = v(vco_p) - v(vco_n)
wrdata oscillator.txt tank input v(fb) clock2 clock3_diff v(xdiv.clock3) v(xdiv.mod3)
.endc
.end
