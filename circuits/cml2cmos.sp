.subckt cml2cmos ip in o ob vdd vss
* AMPLIFIER
* DC-coupled: the 2/3 cell's duty cycle changes once per fb cycle, so a coupling cap would walk the
* threshold off the signal. The 1:2.5 mirror speeds the pull-up, and so o's falling edge, which opens
* stage 3's mod latch; the rising edge is 60 ps slower at ss and times nothing critical.
XM1 mirror in common vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 0.4 V step switches 0.5 mA fully
XM2 amp ip common vss sg13_lv_nmos w=6u l=0.13u ng=2 ; pair of XM1, one gate on each input
XR1 common vss vss rppd w=0.7u l=1.2u b=0 ; 540 ohm: 0.5 mA from 0.27 V at ss
XM3 mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; mirror input
XM4 amp mirror vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 ; 2.5 x XM3: faster pull-up, 30 mV offset
XM5 o amp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 ; 30 fF clock load of a TSPC cell in 30 ps
XM6 o amp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ; half of XM5
XM7 ob o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; complement for the port, lightly loaded
XM8 ob o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half of XM7
.ends cml2cmos
