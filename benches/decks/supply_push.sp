* oscillator sensitivities at its lock point: the frequency with the core's supply, each varactor level and the tail reference moved alone, the bias block held
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

.csparam step={step}
.csparam stop={stop}
.csparam record={record}
.csparam core_base={vdd}
.csparam core_up={vdd + dsupply}
.csparam dvvar={dvvar}
.csparam ditail={ditail}

* SUPPLIES: the bias block on its own, held; every other block on the moved supply
Vsupply vdd 0 {vdd}
Vcore core_vdd 0 {vdd}

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=17.2u l=1u ng=4 ; the pump's input diode
Iextra 0 itail dc 0

* OSCILLATOR
X1 p n vtune b0 b1 b2 var1 var2 var3 itail core_vdd 0 vco_core
Vdv1 var1 vvar1 dc 0
Vdv2 var2 vvar2 dc 0
Vdv3 var3 vvar3 dc 0
X2 p n core_vdd coil
X3 p n op on ib_buf core_vdd 0 vco_buf
Eb0 b0 0 core_vdd 0 {b0}
Eb1 b1 0 core_vdd 0 {b1}
Eb2 b2 0 core_vdd 0 {b2}
Vtune tune_source 0 {vtune}
Rtune tune_source vtune 100 ; source resistance of the tuning level

* DIVIDER INPUT, as in the pushing deck
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ; the chain's bias diode, as in div_chain
XCdiv ib_div 0 cap_cmim w=14u l=14u ; the chain's 300 fF line capacitor
XCclkp clock_high op cap_cmim w=13u l=13u ; stage 1's clock coupling capacitor
XCclkn clock_low on cap_cmim w=13u l=13u ; stage 1's clock coupling capacitor
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0 ; stage 1's 10 k bias feed
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0 ; stage 1's 10 k bias feed
XMtailp core_vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19 ; stage 1's tails on ip, drains on the supply
XMtailn core_vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28 ; stage 1's tails on in, drains on the supply

* OUTPUT BUFFER
Xout op on clk_out clk_outb core_vdd 0 out_buf
Cout clk_out 0 100f ; the specification's load a side
Coutb clk_outb 0 100f ; the specification's load a side

* KICK
Ikick p n pulse(0 2m 0 10p 10p 60p 1)

* Each run starts from its own operating point with the same kick, so the differences hold no start-up error.
.control
set wr_singlescale
save v(p) v(n)
tran $&step $&stop $&record $&step
wrdata push_base v(p) v(n)
alter vcore dc = $&core_up
tran $&step $&stop $&record $&step
wrdata push_supply v(p) v(n)
alter vcore dc = $&core_base
alter vdv1 dc = $&dvvar
tran $&step $&stop $&record $&step
wrdata push_vvar1 v(p) v(n)
alter vdv1 dc = 0
alter vdv2 dc = $&dvvar
tran $&step $&stop $&record $&step
wrdata push_vvar2 v(p) v(n)
alter vdv2 dc = 0
alter vdv3 dc = $&dvvar
tran $&step $&stop $&record $&step
wrdata push_vvar3 v(p) v(n)
alter vdv3 dc = 0
alter iextra dc = $&ditail
tran $&step $&stop $&record $&step
wrdata push_itail v(p) v(n)
rusage
.endc
.end
