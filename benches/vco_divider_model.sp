.subckt vco_divider_model vtune fb vdd vss
+ f0=6.2e9 k1=450e6 k2=0 k3=0 v0=0.575 n=31 fref=200e6 phase0=0 cvtune=0.4p edge=40p
* VARACTOR LOAD ON VTUNE
Cvtune vtune vss {cvtune}

* EXCESS PHASE
* The fb phase is kept as its excess over a 200 MHz grid, in fb cycles, so that the integrating node
* stays small and ngspice's relative tolerance does not swamp it after hundreds of cycles.
Bexcess vss excess i = (f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)**2 + k3*(v(vtune)-v0)**3)/n - fref
Cexcess excess vss 1
Rexcess excess vss 1e12

* FB EDGES
* tanh of the sine of the phase: its gain sets a 10-90 % edge of about 'edge'
Bfb fbi vss v = v(vdd,vss)*(0.5 + 0.5*tanh(2.2/(2*pi*fref*edge)*sin(2*pi*(fref*time + v(excess) + phase0)))) + v(vss)
Rfb fbi fb 100
.ends
