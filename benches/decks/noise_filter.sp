* loop filter noise: every node held at the lock voltage, the Norton currents of R1 and R3
.include header.spice
.include cells.spice
.include params.spice
.csparam fstart={fstart}
.csparam fstop={fstop}

Xf in out c1 0 loop_filter
Vin in 0 dc {vlock} ac 1
Vc1 c1 0 {vlock}
Vout out 0 {vlock}
Hr1 s1 0 Vc1 1
Hr3 s3 0 Vout 1

.control
set wr_singlescale
noise v(s1) vin dec 10 $&fstart $&fstop
setplot previous
wrdata noise_filter_r1.txt onoise_spectrum
noise v(s3) vin dec 10 $&fstart $&fstop
setplot previous
wrdata noise_filter_r3.txt onoise_spectrum
.endc
.end
