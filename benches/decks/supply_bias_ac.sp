* supply ripple into the bias levels, the varactor slices, the tail reference and vtune: ac from vdd into the bias block with its loads, the idle pump and the loop filter
.include header.spice
.include cells.spice
.include params.spice

* SUPPLY
Vsupply vdd 0 dc {vdd} ac 1

* BIAS
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
Vitail ib_vco itail 0

* OSCILLATOR
* The coil is its winding resistance alone, as in the start-up deck: the core holds its operating point,
* and the tank nodes carry vdd's ripple into the varactors as the centre tap does.
X1 p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail vdd 0 vco_core
Rp p tap 1.742 ; the coil's winding resistance alone
Rn n tap 1.742 ; the coil's winding resistance alone
Vtap vdd tap 0
Iinject 0 itail dc 0 ac 0
X3 p n op on ib_buf vdd 0 vco_buf
Eb0 b0 0 vdd 0 {b0}
Eb1 b1 0 vdd 0 {b1}
Eb2 b2 0 vdd 0 {b2}

* DIVIDER AND OUTPUT BUFFER INPUTS
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ; the chain's bias diode, as in div_chain
XCdiv ib_div 0 cap_cmim w=14u l=14u ; the chain's 300 fF line capacitor
XCclkp clock_high op cap_cmim w=13u l=13u ; stage 1's clock coupling capacitor
XCclkn clock_low on cap_cmim w=13u l=13u ; stage 1's clock coupling capacitor
XRclkp clock_high ib_div 0 rppd w=0.5u l=19u b=0 ; stage 1's 10 k bias feed
XRclkn clock_low ib_div 0 rppd w=0.5u l=19u b=0 ; stage 1's 10 k bias feed
XMtailp vdd clock_high 0 0 sg13_lv_nmos w=35u l=0.13u ng=19 ; stage 1's tails on ip, drains on the supply
XMtailn vdd clock_low 0 0 sg13_lv_nmos w=56u l=0.13u ng=28 ; stage 1's tails on in, drains on the supply
Xout op on clk_out clk_outb vdd 0 out_buf
Cout clk_out 0 100f ; the specification's load a side
Coutb clk_outb 0 100f ; the specification's load a side

* PUMP AT REST BETWEEN EDGES, ON THE FILTER
* up and dn low, their complements at vdd as the PFD holds them; the code bits at vdd or ground.
Xcp 0 vdd 0 vdd cpout c1 ib_cp icp0 icp1 icp2 icp3 icp4 0 vset vdd 0 cp
Eicp0 icp0 0 vdd 0 {bit0}
Eicp1 icp1 0 vdd 0 {bit1}
Eicp2 icp2 0 vdd 0 {bit2}
Eicp3 icp3 0 vdd 0 {bit3}
Eicp4 icp4 0 vdd 0 {bit4}
Xfilter cpout vtune c1 0 loop_filter
* 10 M to the lock level sets the operating point only: 20 k of C1 at 100 kHz
Vlock lock 0 {vlock}
Rlock lock cpout 10meg ; sets the filter's DC level, far below the loop's frequencies

.control
set wr_singlescale
op
let vtune_op = v(vtune)
let vvar3_op = v(vvar3)
let itail_op = i(vitail)
print vtune_op vvar3_op itail_op
ac dec 20 1k 100meg
wrdata supply_ac.txt v(vvar1) v(vvar2) v(vvar3) v(vtune) v(vmid) i(vitail) i(vtap)
* each slice's bias node is its varactors' channel, behind the core's 5 k
wrdata supply_levels.txt v(vlo) v(vhi) v(x1.var1_p) v(x1.var1_n) v(x1.var2_p) v(x1.var2_n) v(x1.var3_p) v(x1.var3_n)
* the tail's own filter: its current against a current into the reference, the supply quiet
alter @vsupply[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 100meg
wrdata supply_tail.txt i(vtap)
rusage
.endc
.end
