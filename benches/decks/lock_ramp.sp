* pfd and lock detector on phase-error steps and ramps, driving the pump into the loop filter
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap
* 1 Tohm from every node to ground: the operating point converges with the cells as drawn (at tt it fails without)
.options rshunt=1e12

* SUPPLY
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5 ; supply path
Cdd vdd 0 10p

* REFERENCE AND FEEDBACK: regular edges, each cycle's error set by the control block below
Vr rs 0 pwl(0 0)
Vf fs 0 pwl(0 0)
Xbr ref rs vdd 0 sg13g2_buf_2
Xbf fb fs vdd 0 sg13g2_buf_2

* BIAS, RECEIVING DIODES
Xbias vdd 0 vdd 0 0 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XLV ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLD ib_div ib_div 0 0 sg13_lv_nmos w=16u l=1u ng=4

* PHASE DETECTOR, LOCK DETECTOR, PUMP AT CODE 16 AND FILTER
* up and dn exchanged at the pump as in the loop
Xp ref fb up upb dn dnb vdd 0 pfd
Xl up dn pherr vdd 0 lock_det
Xcp dn dnb up upb cpout c1 ib_cp 0 0 0 0 vdd 0 vset vdd 0 cp
Xfilter cpout vtune c1 0 loop_filter
Cvtune vtune 0 {cvtune}

.nodeset v(xp.qu)=0 v(xp.qd)=0 v(xp.rstb)={vdd} v(xl.qa)={vdd} v(xl.qb)={vdd}
.ic v(cpout)={vstart} v(c1)={vstart} v(vtune)={vstart}

.csparam supply={vdd}
.csparam period={period}
.csparam edge={edge}
.csparam late_fb={late_fb}

.control
* ERRORS, CYCLE BY CYCLE (ps): each check follows the state in which it is hardest, then a ramp from lock
* and a ramp from a large error
compose errors values 0 0 40 100 1000 40 0 44 56 68 80 92 104 1000 104 92 80 68 56 44
echo errors_ps $&errors

* CLOCKS: cycle k's rising edge at (k + 1) periods, the late clock later by the cycle's error; each
* pwl vector holds time and level pairs from (0, 0)
let cycles = length(errors)
let clock_ref = 0 * vector(8 * cycles + 2)
let clock_fb = 0 * vector(8 * cycles + 2)
let k = 0
while k < cycles
  let late = errors[k] * 1e-12
  let shift_ref = late * (1 - late_fb)
  let shift_fb = late * late_fb
  foreach clock ref fb
    let start = (k + 1) * period + shift_{$clock}
    let point = 8 * k + 2
    let clock_{$clock}[point] = start
    let clock_{$clock}[point + 2] = start + edge
    let clock_{$clock}[point + 3] = supply
    let clock_{$clock}[point + 4] = start + period / 2
    let clock_{$clock}[point + 5] = supply
    let clock_{$clock}[point + 6] = start + period / 2 + edge
  end
  let k = k + 1
end
alter @vr[pwl] = clock_ref
alter @vf[pwl] = clock_fb

let stop = (cycles + 1.5) * period
tran 5p $&stop
wrdata lock.txt v(pherr) v(up) v(dn)

* DECISIONS: pherr late in each cycle, after both samplers have read it
let k = 0
while k < cycles
  let moment = (k + 1.9) * period
  meas tran pherr_$&k find v(pherr) at=$&moment
  let k = k + 1
end
.endc
.end
