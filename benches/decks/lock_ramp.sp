* pfd and lock detector on phase-error steps and ramps, driving the pump into the loop filter
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap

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

* CLOCKS: edge k at (k + 1) periods, the late clock later by the cycle's error
let cycles = length(errors)
let count = 4 * cycles + 1
let moments_ref = 0 * vector(count)
let moments_fb = 0 * vector(count)
let levels = 0 * vector(count)
let k = 0
while k < cycles
  let start = (k + 1) * period
  let late = errors[k] * 1e-12
  let index = 4 * k + 1
  let moments_ref[index] = start + late * (1 - late_fb)
  let moments_fb[index] = start + late * late_fb
  let levels[index + 1] = supply
  let levels[index + 2] = supply
  let k = k + 1
end
let k = 0
while k < cycles
  let index = 4 * k + 1
  let moments_ref[index + 1] = moments_ref[index] + edge
  let moments_ref[index + 2] = moments_ref[index] + period / 2
  let moments_ref[index + 3] = moments_ref[index] + period / 2 + edge
  let moments_fb[index + 1] = moments_fb[index] + edge
  let moments_fb[index + 2] = moments_fb[index] + period / 2
  let moments_fb[index + 3] = moments_fb[index] + period / 2 + edge
  let k = k + 1
end
let clock_ref = 0 * vector(2 * count)
let clock_fb = 0 * vector(2 * count)
let j = 0
while j < count
  let clock_ref[2 * j] = moments_ref[j]
  let clock_ref[2 * j + 1] = levels[j]
  let clock_fb[2 * j] = moments_fb[j]
  let clock_fb[2 * j + 1] = levels[j]
  let j = j + 1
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
