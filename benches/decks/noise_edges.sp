* edge noise of the reference path, the PFD's delay gates and the divider's converter, each at its threshold
.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.csparam half={vdd / 2}
.csparam supply={vdd}
.csparam fstart={fstart}
.csparam fstop={fstop}

Vsupply vdd 0 {vdd}

* REFERENCE BUFFER INTO A PFD FLIP-FLOP'S CLOCK
Vref ref_in 0 dc {vdd / 2} ac 1 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xref ref ref_in vdd 0 sg13g2_buf_1
Xref_load ref_q ref_qn ref vdd vdd vdd 0 sg13g2_dfrbp_1

* PFD DELAY GATES, EACH HELD ALONE WITH ITS NEXT STAGE AS LOAD
Vfirst first_in 0 dc {vdd / 2} ac 1
Xfirst first first_in vdd 0 sg13g2_dlygate4sd1_1
Xfirst_load first_next first vdd 0 sg13g2_dlygate4sd1_1
Vsecond second_in 0 dc {vdd / 2} ac 1
Xsecond second second_in vdd 0 sg13g2_dlygate4sd1_1
Xsecond_load second_next second vdd 0 sg13g2_inv_1

* PFD DELAY CHAIN IN TRANSIENT, FOR THE SLEWS
Vdelay delay_in 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xdelay1 delay1 delay_in vdd 0 sg13g2_dlygate4sd1_1
Xdelay2 delay2 delay1 vdd 0 sg13g2_dlygate4sd1_1
Xdelay_load delay3 delay2 vdd 0 sg13g2_inv_1

* DIVIDER'S CML TO CMOS CONVERTER, INTO A TSPC CLOCK
Vcm cm 0 {vdd - 0.25}
Vdiff convert_p cm dc 0 ac 1 pulse(-0.25 0.25 1n 40p 40p 120p 320p)
Eneg convert_n cm convert_p cm -1
Xconvert convert_p convert_n convert convert_b vdd 0 cml2cmos
Cconvert convert 0 30f

* Each threshold is found by a coarse sweep, then by a fine one around it: the delay gates' gain at their
* trip point is in the thousands, so a millivolt step would leave the output at a rail.
.control
set wr_singlescale
set wr_vecnames
dc vref 0 $&supply 1m
meas dc coarse when v(ref)=$&half
let low = coarse - 3m
let high = coarse + 3m
dc vref $&low $&high 2u
meas dc ref_threshold when v(ref)=$&half
alter vref dc = ref_threshold
setplot const
dc vfirst 0 $&supply 1m
meas dc coarse when v(first)=$&half
let low = coarse - 3m
let high = coarse + 3m
dc vfirst $&low $&high 2u
meas dc first_threshold when v(first)=$&half
alter vfirst dc = first_threshold
setplot const
dc vsecond 0 $&supply 1m
meas dc coarse when v(second)=$&half
let low = coarse - 3m
let high = coarse + 3m
dc vsecond $&low $&high 2u
meas dc second_threshold when v(second)=$&half
alter vsecond dc = second_threshold
setplot const
dc vdiff -0.1 0.1 0.1m
meas dc coarse when v(convert)=$&half
let low = coarse - 3m
let high = coarse + 3m
dc vdiff $&low $&high 2u
meas dc convert_threshold when v(convert)=$&half
alter vdiff dc = convert_threshold
setplot const

noise v(ref) vref dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_ref.txt onoise_spectrum inoise_spectrum
noise v(first) vfirst dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_first.txt onoise_spectrum inoise_spectrum
noise v(second) vsecond dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_second.txt onoise_spectrum inoise_spectrum
noise v(convert) vdiff dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_convert.txt onoise_spectrum inoise_spectrum

tran 1p 6n 0 1p
wrdata noise_edges.txt v(ref_in) v(ref) v(delay_in) v(delay1) v(delay2) v(convert_p) v(convert_n) v(convert)
.endc
.end
