* forced tuning voltage after each step, the filter loaded by the oscillator's core and coil
.include header.spice
.include stdcells.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* FORCE AND SELECT, THROUGH KIT BUFFERS
* force rises at step0 with vset on vmid. vsel0 is high from step1 to step2 (vlo), vsel1 from step2 to
* step3 (vhi), and vset is back on vmid from step3.
Vsf fs 0 pwl(0 0 {step0} 0 {step0 + 100p} {vdd})
Vs0 s0 0 pwl(0 0 {step1} 0 {step1 + 100p} {vdd} {step2} {vdd} {step2 + 100p} 0)
Vs1 s1 0 pwl(0 0 {step2} 0 {step2 + 100p} {vdd} {step3} {vdd} {step3 + 100p} 0)
Xbf force fs vdd 0 sg13g2_buf_2
Xb0 vsel0 s0 vdd 0 sg13g2_buf_2
Xb1 vsel1 s1 vdd 0 sg13g2_buf_2

* BIAS, RECEIVING DIODES FOR THE BUFFER AND DIVIDER
Xbias vdd 0 vdd vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLD ib_div ib_div 0 0 sg13_lv_nmos w=16u l=1u ng=4

* PUMP AT CODE 16, IDLE, AND FILTER
Xcp 0 vdd 0 vdd in c1 ib_cp 0 0 0 0 vdd force vset vdd 0 cp
Xf in vtune c1 0 loop_filter

* OSCILLATOR, HELD AT ITS OPERATING POINT
* Rhold damps the tank, because the extracted core's small asymmetry starts it within the run and a
* running 6 GHz tank over 2 us is out of reach of the deck. The steps on vtune are common to both
* sides, so Rhold carries none of their current. The bank stays at band 0, which vtune does not see.
X1 p n vtune 0 0 0 vvar1 vvar2 vvar3 ib_vco vdd 0 vco_core
X2 p n vdd coil
Rhold p n 50

.ic v(in)=0 v(c1)=0 v(vtune)=0
.tran 0.5n {step3 + after + 0.1u}

* TUNING VOLTAGE AND ITS TARGET AFTER EACH STEP
.meas tran tune0 find v(vtune) at={step0 + after}
.meas tran set0 find v(vset) at={step0 + after}
.meas tran tune1 find v(vtune) at={step1 + after}
.meas tran set1 find v(vset) at={step1 + after}
.meas tran tune2 find v(vtune) at={step2 + after}
.meas tran set2 find v(vset) at={step2 + after}
.meas tran tune3 find v(vtune) at={step3 + after}
.meas tran set3 find v(vset) at={step3 + after}
.end
