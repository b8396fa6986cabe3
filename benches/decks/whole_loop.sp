* whole transistor loop at N = 31 from preset codes, the filter held at its start voltage until released
.include header.spice
.include stdcells.spice
.include cells.spice
.include nesko_pll.sp
.include params.spice
.include mode_decode.inc
.options method=trap

* SUPPLY AND CONTROLS
* The controller's outputs come through 1 k, about a kit cell's output resistance. Ideal sources on the
* bank switches' gates stopped the run at ss on the drawn core (timestep too small on vb2's branch).
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vforce force_driver 0 0
Rforce force_driver force 1k
Vsel0 vsel0_driver 0 0
Rsel0 vsel0_driver vsel0 1k
Vsel1 vsel1_driver 0 0
Rsel1 vsel1_driver vsel1 1k
Vb0 b0_driver 0 {vdd*band_0}
Rb0 b0_driver b0 1k
Vb1 b1_driver 0 {vdd*band_1}
Rb1 b1_driver b1 1k
Vb2 b2_driver 0 {vdd*band_2}
Rb2 b2_driver b2 1k
Vicp0 icp0_driver 0 {vdd*icp_0}
Ricp0 icp0_driver icp0 1k
Vicp1 icp1_driver 0 {vdd*icp_1}
Ricp1 icp1_driver icp1 1k
Vicp2 icp2_driver 0 {vdd*icp_2}
Ricp2 icp2_driver icp2 1k
Vicp3 icp3_driver 0 {vdd*icp_3}
Ricp3 icp3_driver icp3 1k
Vicp4 icp4_driver 0 {vdd*icp_4}
Ricp4 icp4_driver icp4 1k
Vp0 p0_driver 0 {p0}
Rp0 p0_driver p0 1k
Vp1 p1_driver 0 {p1}
Rp1 p1_driver p1 1k
Vp2 p2_driver 0 {p2}
Rp2 p2_driver p2 1k
Vp3 p3_driver 0 {p3}
Rp3 p3_driver p3 1k

* REFERENCE, THROUGH A KIT BUFFER
* Two edges 3 ns apart, before the divider starts, leave the PFD's up flip-flop set whatever state the
* operating point gave it, so the first fb edge clears it. Where the first pass shows dn set after that
* edge instead, one more edge at 'fix' clears it. The reference proper starts at 'first'.
Vclear ref_clear 0 pulse(0 {vdd} {clear} 50p 50p 0.5n 3n 2)
Vfix ref_fix 0 pulse(0 {vdd} {fix} 50p 50p 0.5n 1 1)
Vperiodic ref_periodic 0 pulse(0 {vdd} {first} 50p 50p {period/2 - 50e-12} {period} {count})
* The sum drives the buffer through 1 k, as the controls do: straight on the buffer's gates it can stop
* the run (timestep too small on its branch at a reference fall, at ss on the drawn core).
Bref ref_ideal 0 v = v(ref_clear) + v(ref_fix) + v(ref_periodic)
Rref ref_ideal ref_in 1k
Xrefbuf ref ref_in vdd 0 sg13g2_buf_1

* THE PLL, ITS OUTPUT LOADED BY 100 FF A SIDE, ITS LOGIC OUTPUTS BY WIRE AND FLIP-FLOP PINS
Xpll ref clk_out clk_outb fb fb4 q0 q1 clk pherr vtune en b0 b1 b2 icp0 icp1 icp2 icp3 icp4
+ p0 p1 p2 p3 force vsel0 vsel1 vdd 0 nesko_pll
Cout clk_out 0 100f
Coutb clk_outb 0 100f
Cfb4 fb4 0 12f
Cq0 q0 0 12f
Cq1 q1 0 12f
Cclk clk 0 12f
Cpherr pherr 0 12f

* START STATE
* The filter's three nodes are held at vstart through the PFD's clearing and let go at 'release'; the
* switches stay open from then on.
Vhold hold 0 {vstart}
Vrelease release_control 0 pwl(0 {vdd} {release} {vdd} {release + 100e-12} 0)
Shold_in xpll.cpout hold release_control 0 hold_switch
Shold_c1 xpll.c1 hold release_control 0 hold_switch
Shold_out vtune hold release_control 0 hold_switch

* The run starts without an operating point (uic): the search finds no state of the whole loop at ss and
* ff. The bias block, oscillator and buffers are held at their own operating point at the corner, and the
* chain's coupling nodes at ib_div, until 'state_end'; .ic cannot reach the devices' internal nodes, so the
* hold lets them charge before the start.
.include start_state.inc
Vstate_release state_control 0 pwl(0 {vdd} {state_end} {vdd} {state_end + 10e-12} 0)
.model hold_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12

* START-UP KICKS
* The tank starts from a current kick once the state is let go, and so do the chain's two CML stages: from
* a balanced state a symmetric stage can stay balanced however its clock swings.
Ikick xpll.tank_p xpll.tank_n pulse(0 2m {state_end + 0.1e-9} 10p 10p 60p 1)
Ikick_stage1 xpll.xdiv.clock2_p xpll.xdiv.clock2_n pulse(0 100u {state_end + 0.5e-9} 10p 10p 60p 1)
Ikick_stage2 xpll.xdiv.clock3_p xpll.xdiv.clock3_n pulse(0 100u {state_end + 0.6e-9} 10p 10p 60p 1)

.csparam stop={stop}
.csparam step={step}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vtune) v(xpll.c1) v(xpll.tank_p) v(xpll.tank_n) v(pherr) i(vsupply) v(xpll.up) v(xpll.dn)
tran $&step $&stop 0 $&step uic
wrdata whole.txt v(ref) v(fb) v(vtune) v(xpll.c1) v(xpll.tank_p) v(xpll.tank_n) v(pherr) i(vsupply) v(xpll.up) v(xpll.dn)
.endc
.end
