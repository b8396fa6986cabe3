* vco_core devices, one finger each as extracted, with pre_layout=1 and 0 at the tank's operating levels
.include header.spice
.include params.spice

* The levels are the range deck's operating point at tt: tank nodes at vdd, tail 0.55 V, fixed_channel
* 0.275 V, bank drains 0.295 V, varactor slices at 0, 0.25 and 0.45 V.
.subckt finger d g s w=1u l=0.13u rfmode=0 pre_layout=1
Vg g gate dc 0
Vd d drain dc 0
Vs s source dc 0
Vb 0 body dc 0
XM drain gate source body sg13_lv_nmos w={w} l={l} ng=1 rfmode={rfmode} pre_layout={pre_layout}
.ends finger

.subckt probe g d s w=1u l=0.13u rfmode=0 vg=0 vd=0 vs=0
Vgate g 0 dc {vg} ac 1
Vdrain d 0 dc {vd}
Vsource s 0 dc {vs}
Xfull d g s finger w={w} l={l} rfmode={rfmode} pre_layout=1
Xbare d g s finger w={w} l={l} rfmode={rfmode} pre_layout=0
.ends probe

* PAIR, 2 um fingers
Xpair g1 d1 s1 probe w=2u l=0.2u rfmode=1 vg={vdd} vd={vdd} vs=0.55

* BANK SWITCH, 2 um fingers, off and on
Xoff g2 d2 s2 probe w=2u l=0.13u rfmode=0 vg=0 vd=0.295 vs=0.295
Xon g3 d3 s3 probe w=2u l=0.13u rfmode=0 vg={vdd} vd=0.295 vs=0.295

* FIXED CAPACITOR
Xfixed g4 d4 s4 probe w=1u l=0.13u rfmode=1 vg={vdd} vd=0.275 vs=0.275

* VARACTOR SLICES at either end of the tuning window
Xvar1_low g5 d5 s5 probe w=1u l=0.26u rfmode=1 vg=0.30 vd=0 vs=0
Xvar2_low g6 d6 s6 probe w=1u l=0.26u rfmode=1 vg=0.30 vd=0.25 vs=0.25
Xvar3_low g7 d7 s7 probe w=1u l=0.26u rfmode=1 vg=0.30 vd=0.45 vs=0.45
Xvar1_high g8 d8 s8 probe w=1u l=0.26u rfmode=1 vg=0.85 vd=0 vs=0
Xvar2_high g9 d9 s9 probe w=1u l=0.26u rfmode=1 vg=0.85 vd=0.25 vs=0.25
Xvar3_high g10 d10 s10 probe w=1u l=0.26u rfmode=1 vg=0.85 vd=0.45 vs=0.45

* Each finger's gate is driven alone and the current out of its drain, source and body gives the gate's
* capacitance to each in fF; the difference between the two fingers is what pre_layout=0 takes out.
.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
foreach device pair off on fixed var1_low var2_low var3_low var1_high var2_high var3_high
  let gd_$device = -(imag(i(v.x{$device}.xfull.vd)) - imag(i(v.x{$device}.xbare.vd))) / omega * 1e15
  let gs_$device = -(imag(i(v.x{$device}.xfull.vs)) - imag(i(v.x{$device}.xbare.vs))) / omega * 1e15
  let gb_$device = -(imag(i(v.x{$device}.xfull.vb)) - imag(i(v.x{$device}.xbare.vb))) / omega * 1e15
  let gg_$device = (imag(i(v.x{$device}.xfull.vg)) - imag(i(v.x{$device}.xbare.vg))) / omega * 1e15
  print gd_$device gs_$device gb_$device gg_$device
end
.endc
.end
