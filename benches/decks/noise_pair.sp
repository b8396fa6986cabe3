* core pair flicker at the cycle's bias points: each device's share of the held tank's Norton current
.include header.spice
.include cells.spice
.include params.spice
.csparam vp0={vp0}
.csparam vn0={vn0}
.csparam vp1={vp1}
.csparam vn1={vn1}
.csparam vp2={vp2}
.csparam vn2={vn2}
.csparam vp3={vp3}
.csparam vn3={vn3}
.csparam vp4={vp4}
.csparam vn4={vn4}
.csparam vp5={vp5}
.csparam vn5={vn5}
.csparam vp6={vp6}
.csparam vn6={vn6}
.csparam vp7={vp7}
.csparam vn7={vn7}
.csparam vp8={vp8}
.csparam vn8={vn8}
.csparam vp9={vp9}
.csparam vn9={vn9}
.csparam vp10={vp10}
.csparam vn10={vn10}
.csparam vp11={vp11}
.csparam vn11={vn11}
.csparam vp12={vp12}
.csparam vn12={vn12}
.csparam vp13={vp13}
.csparam vn13={vn13}
.csparam vp14={vp14}
.csparam vn14={vn14}
.csparam vp15={vp15}
.csparam vn15={vn15}
.csparam fstart={fstart}
.csparam fstop={fstop}

* SUPPLY
Vsupply vdd 0 {vdd}

* BIAS
Xbias vdd 0 vdd 0 0 itail ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XMcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XMdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* OSCILLATOR
* The held sources take every current at p and n, so vco_buf, the divider and out_buf would add only their
* own noise here and are left out. With its per-generator output the noise analysis takes seconds a
* frequency point, so it reads the band's two ends only; a flicker generator is a power law between them.
X1 p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail vdd 0 vco_core
X2 p n vdd coil
Vtune vtune 0 {vtune}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}

* TANK HELD AT THE BIAS POINT
Vhp p 0 dc 0 ac 1
Vhn n 0 dc 0
Hd d 0 poly(2) Vhp Vhn 0 0.5 -0.5

.control
set filetype=ascii
set appendwrite
compose vplist values $&vp0 $&vp1 $&vp2 $&vp3 $&vp4 $&vp5 $&vp6 $&vp7 $&vp8 $&vp9 $&vp10 $&vp11 $&vp12 $&vp13 $&vp14 $&vp15
compose vnlist values $&vn0 $&vn1 $&vn2 $&vn3 $&vn4 $&vn5 $&vn6 $&vn7 $&vn8 $&vn9 $&vn10 $&vn11 $&vn12 $&vn13 $&vn14 $&vn15
let k = 0
while k < 16
  alter vhp dc = vplist[k]
  alter vhn dc = vnlist[k]
  noise v(d) vhp lin 2 $&fstart $&fstop 1
  setplot previous
  write noise_pair.raw all
  setplot const
  let k = k + 1
end
rusage
.endc
.end
