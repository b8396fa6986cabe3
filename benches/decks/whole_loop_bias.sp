* bias block's operating point at the corner: the error amplifier's output, which the whole loop holds through its own op
.include header.spice
.include cells.spice
.options method=trap

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMvco ib_vco ib_vco 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode

.control
op
let bias_x = v(xbias.x)
let bias_vmid = v(vmid)
print bias_x bias_vmid
.endc
.end
