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

* PFD DELAY GATES, INTO THE TRIM INVERTER
Vdelay delay_in 0 dc {vdd / 2} ac 1 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xdelay1 delay1 delay_in vdd 0 sg13g2_dlygate4sd1_1
Xdelay2 delay2 delay1 vdd 0 sg13g2_dlygate4sd1_1
Xdelay_load delay3 delay2 vdd 0 sg13g2_inv_1

* DIVIDER'S CML TO CMOS CONVERTER, INTO A TSPC CLOCK
Vcm cm 0 {vdd - 0.25}
Vdiff convert_p cm dc 0 ac 1 pulse(-0.25 0.25 1n 40p 40p 120p 320p)
Eneg convert_n cm convert_p cm -1
Xconvert convert_p convert_n convert convert_b vdd 0 cml2cmos
Cconvert convert 0 30f

.control
set wr_singlescale
set wr_vecnames
dc vref 0 $&supply 1m
meas dc ref_threshold when v(ref)=$&half
alter vref dc = ref_threshold
dc vdelay 0 $&supply 1m
meas dc delay_threshold when v(delay2)=$&half
alter vdelay dc = delay_threshold
dc vdiff -0.1 0.1 0.1m
meas dc convert_threshold when v(convert)=$&half
alter vdiff dc = convert_threshold

noise v(ref) vref dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_ref.txt onoise_spectrum inoise_spectrum
noise v(delay2) vdelay dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_delay.txt onoise_spectrum inoise_spectrum
noise v(convert) vdiff dec 10 $&fstart $&fstop
setplot previous
wrdata noise_edge_convert.txt onoise_spectrum inoise_spectrum

tran 1p 6n 0 1p
wrdata noise_edges.txt v(ref_in) v(ref) v(delay_in) v(delay2) v(convert_p) v(convert_n) v(convert)
.endc
.end
