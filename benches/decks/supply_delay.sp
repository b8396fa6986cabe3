* supply delay of the loop's edges: vco_buf, the divider chain to fb, out_buf to clk_out and the reference's kit buffer, their supply stepped from low to high
.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.options method=trap

* SUPPLIES
* Every block but the bias is at vdd - shift until the step and at vdd + shift after it, so that one run
* gives both delays. The chain and its loads ramp up after the operating point, as in the divider deck.
* The bias block stays at vdd: its currents hardly follow the supply, and its own settling would take
* microseconds.
.param low={vdd - shift}
.param high={vdd + shift}
Vbias bias_vdd 0 {vdd}
Vsupply vdd 0 pwl(0 {low} {jump} {low} {jump + 0.2e-9} {high})
Vchain chain_vdd 0 pwl(0 0 0.5n {low} {jump} {low} {jump + 0.2e-9} {high})
Vdiv4 div4_vdd 0 pwl(0 0 0.5n {low} {jump} {low} {jump + 0.2e-9} {high})
Vlogic logic_vdd 0 pwl(0 0 0.5n {low} {jump} {low} {jump + 0.2e-9} {high})

* BIAS
Xbias bias_vdd 0 bias_vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5 ; the core's reference diode, as in vco_core
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode, as in cp

* TANK STAND-IN: a sine a side through 200 ohm, centred on the supply as the coil's tap holds it
Vtank_p drive_p tank_cm sin(0 {amplitude} {frequency} 0 0 0)
Vtank_n drive_n tank_cm sin(0 {amplitude} {frequency} 0 0 180)
Etank tank_cm 0 vdd 0 1
Rtank_p drive_p p 200 ; the tank's source impedance at resonance, about
Rtank_n drive_n n 200 ; the tank's source impedance at resonance, about
Xbuffer p n ip in ib_buf vdd 0 vco_buf
Xout ip in clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f ; the specification's load a side
Coutb clk_outb 0 100f ; the specification's load a side

* CHAIN, N = 31
Xdiv ip in chain_vdd chain_vdd chain_vdd chain_vdd fb ib_div chain_vdd 0 div_chain
Xdiv4 fb fb4 q0 q1 div4_vdd 0 tspc_div4
Cwire_fb fb 0 10f ; estimated wire load
Cload_fb4 fb4 0 12f ; a flip-flop pin and its wire
Cload_q0 q0 0 12f ; a flip-flop pin and its wire
Cload_q1 q1 0 12f ; a flip-flop pin and its wire

* REFERENCE THROUGH ITS KIT BUFFER, INTO THE PFD AND REF_DIV2
* The reference runs at fb's period (31 drive periods, 5.17 ns at 6.0 GHz), so that ref and fb keep their
* phase and the PFD's pulses their width, as in lock. It is a squared sine, with no breakpoints: past about
* 30 ns a pulse source's corners stop ngspice ("timestep too small" at a corner, every corner at 6.2 GHz).
* 32: the slope at mid-level of a 50 ps edge, vdd over 50 ps.
Bsource source 0 v = {vdd / 2} * (1 + tanh(32 * sin(2 * pi * (time - {first}) / {period})))
Xrefbuf ref source logic_vdd 0 sg13g2_buf_1
Xref_div ref clk logic_vdd 0 ref_div2
Cwire_clk clk 0 50f ; clk's wire to the controller, estimated
Xpfd ref fb up upb dn dnb logic_vdd 0 pfd
Xlock up dn pherr logic_vdd 0 lock_det

.tran {step} {stop} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata delay.txt v(drive_p) v(drive_n) v(ip) v(in) v(clk_out) v(fb) v(source) v(ref)
rusage
.endc
.end
