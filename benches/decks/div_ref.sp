* ref_div2 on a 200 MHz reference through a kit buffer, clk loaded by a flip-flop and a wire
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap

Vref_div ref_vdd 0 pwl(0 0 0.5n {vdd})
Vlogic vdd 0 pwl(0 0 0.5n {vdd})
Vsource source 0 pulse(0 {vdd} 1.25n 50p 50p 2.45n 5n)
Xref_buffer ref source vdd 0 sg13g2_buf_2
Xref_div ref clk ref_vdd 0 ref_div2
Xclk_flop clk_q clk_qn clk vdd vdd vdd 0 sg13g2_dfrbp_1
Cwire_clk clk 0 50f

.control
set wr_singlescale
set wr_vecnames
tran 20p 55n 0 20p uic
wrdata ref.txt v(ref) v(clk) i(vref_div)
.endc
.end
