.subckt loop_filter in out c1 vss

* ZERO
XR1 in c1 vss rppd w=2u l=27.64u b=0 ; 3.6 k: zero at fc/4.5 with C1; 2 um wide for matching and noise
XC1 c1 vss cap_cmim w=73u l=73u m=10 ; 80 pF as ten 8 pF plates (the kit's largest is 75 x 75 um)

* RIPPLE POLES
XC2 in vss cap_cmim w=51.6u l=51.6u ; 4 pF: pole at 4.5 fc
XR3 in out vss rppd w=2u l=19.07u b=0 ; 2.5 k: pole at 20 fc with C3
XC3 out vss cap_cmim w=7.2u l=7.2u ; 79 fF: the varactors add 522 fF at tt, 0.6 pF in all

.ends loop_filter
