.subckt cp up upb dn dnb out c1 ibn icp0 icp1 icp2 icp3 icp4 force vset vdd vss

* BIAS
XMNB ibn ibn vss vss sg13_lv_nmos w=17.2u l=1u ng=8 ; 8.6 units of 2u/1u: the diode sits at a lower VDS than the units, 50 uA in, 6.25 uA a unit out; fingers as narrow as the units', whose narrow-width shift would otherwise cost 14 %
XCVN ibn vss cap_cmim w=36u l=36u ; 2 pF: holds the sink gates through switching
XMPBN pb ibn vss vss sg13_lv_nmos w=4u l=1u ; unit: 12.5 uA for the PMOS bias
XMPB pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; PMOS unit diode

* CONTROL LOGIC
XMFIP forceb force vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMFIN forceb force vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMI0P icp0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMI0N icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMI1P icp1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMI1N icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMI2P icp2b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMI2N icp2b icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMI3P icp3b icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMI3N icp3b icp3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter
XMI4P icp4b icp4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic inverter
XMI4N icp4b icp4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic inverter

* STEERING GATES
* One or two stages from up or dn to each out switch's gate, each edge driven hard to its rail, because
* a steering switch conducts only in the last 0.2-0.3 V of its gate's swing. Each idle switch is driven
* from its out switch's gate, so that it lets go only once the out switch conducts: the sum node then
* never droops at the start of a pulse, whose recovery the output would otherwise supply. upb and dnb are
* not used.
XMGPA gpo up vdd vdd sg13_lv_pmos w=6u l=0.13u ; nand(up, forceb): low while up and not forced
XMGPB gpo forceb vdd vdd sg13_lv_pmos w=6u l=0.13u ; nand
XMGPC gpo up gpx vss sg13_lv_nmos w=16u l=0.13u ng=2 ; nand: up nearest the output, a strong pull-down
XMGPD gpx forceb vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; nand
XMGPIP gpi gpo vdd vdd sg13_lv_pmos w=12u l=0.13u ; idle switch gate, after the out switch's: make before break
XMGPIN gpi gpo vss vss sg13_lv_nmos w=6u l=0.13u ; idle switch gate
XMGNA gna dn vdd vdd sg13_lv_pmos w=6u l=0.13u ; nand(dn, forceb): the PMOS side's load on the PFD
XMGNB gna forceb vdd vdd sg13_lv_pmos w=6u l=0.13u ; nand
XMGNC gna dn gnx vss sg13_lv_nmos w=16u l=0.13u ng=2 ; nand
XMGND gnx forceb vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; nand
XMGNOP gno gna vdd vdd sg13_lv_pmos w=12u l=0.13u ; out switch gate: a strong pull-up to the rail
XMGNON gno gna vss vss sg13_lv_nmos w=6u l=0.13u ; out switch gate
XMGNIP gni gno vdd vdd sg13_lv_pmos w=6u l=0.13u ; idle switch gate, after the out switch's: make before break
XMGNIN gni gno vss vss sg13_lv_nmos w=3u l=0.13u ; idle switch gate

* SINK ARRAY
XMNS0 ns0 ibn vss vss sg13_lv_nmos w=48u l=1u ng=24 ; 24 units: the 150 uA base
XMNE0 nsum vdd ns0 vss sg13_lv_nmos w=24u l=0.13u ng=24 ; always-on twin of the leg switches
XMNS1 ns1 ibn vss vss sg13_lv_nmos w=2u l=1u ; icp0: 1 unit
XMNE1 nsum icp0 ns1 vss sg13_lv_nmos w=1u l=0.13u ; leg switch
XMNS2 ns2 ibn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; icp1: 2 units
XMNE2 nsum icp1 ns2 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; leg switch
XMNS3 ns3 ibn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; icp2: 4 units
XMNE3 nsum icp2 ns3 vss sg13_lv_nmos w=4u l=0.13u ng=4 ; leg switch
XMNS4 ns4 ibn vss vss sg13_lv_nmos w=16u l=1u ng=8 ; icp3: 8 units
XMNE4 nsum icp3 ns4 vss sg13_lv_nmos w=8u l=0.13u ng=8 ; leg switch
XMNS5 ns5 ibn vss vss sg13_lv_nmos w=32u l=1u ng=16 ; icp4: 16 units
XMNE5 nsum icp4 ns5 vss sg13_lv_nmos w=16u l=0.13u ng=16 ; leg switch
XMNSO out gno nsum vss sg13_lv_nmos w=10u l=0.13u ng=2 ; steering to the output: sized for the 0.6 V its gate has over nsum at vmid; a cascode, not a switch, near 0.85 V
XMNSI idle gni nsum vss sg13_lv_nmos w=10u l=0.13u ng=2 ; steering to the idle branch

* SOURCE ARRAY
XMPS0 ps0 vp vdd vdd sg13_lv_pmos w=192u l=1u ng=24 ; 24 units of 8u/1u
XMPE0 psum vss ps0 vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; always-on twin of the leg switches
XMPS1 ps1 vp vdd vdd sg13_lv_pmos w=8u l=1u ; icp0: 1 unit
XMPE1 psum icp0b ps1 vdd sg13_lv_pmos w=2u l=0.13u ; leg switch
XMPS2 ps2 vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; icp1: 2 units
XMPE2 psum icp1b ps2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; leg switch
XMPS3 ps3 vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ; icp2: 4 units
XMPE3 psum icp2b ps3 vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; leg switch
XMPS4 ps4 vp vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ; icp3: 8 units
XMPE4 psum icp3b ps4 vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; leg switch
XMPS5 ps5 vp vdd vdd sg13_lv_pmos w=128u l=1u ng=16 ; icp4: 16 units
XMPE5 psum icp4b ps5 vdd sg13_lv_pmos w=32u l=0.13u ng=16 ; leg switch
XMPSO out gpo psum vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; steering to the output: the NMOS switch's mirror image, a cascode near 0.30 V
XMPSI idle gpi psum vdd sg13_lv_pmos w=24u l=0.13u ng=4 ; steering to the idle branch
XCVP vp vdd cap_cmim w=57u l=57u m=2 ; 10 pF: dominant pole of the matching loop, quiet gates

* REPLICA
XMPR rp1 vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ; 4 units, 25 uA
XMPRE rp2 vss rp1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twin of the leg switches
XMPRT rep vss rp2 vdd sg13_lv_pmos w=3u l=0.13u ; steering switch scaled as 25 uA to the 200 uA of mid-range
XMNRT rep vdd rn2 vss sg13_lv_nmos w=1.25u l=0.13u ; steering switch scaled as the PMOS one
XMNRE rn2 vdd rn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; twin of the leg switches
XMNR rn1 ibn vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 4 units, 25 uA, in the array's 2u fingers

* MATCHING AMPLIFIER
XMAT at ibn vss vss sg13_lv_nmos w=1u l=1u ; NMOS tail, about 3 uA
XMAN1 vp out at vss sg13_lv_nmos w=4u l=1u ; NMOS pair for the upper half of the range
XMAN2 an rep at vss sg13_lv_nmos w=4u l=1u ; NMOS pair
XMAL1 an an vdd vdd sg13_lv_pmos w=4u l=1u ; load
XMAL2 vp an vdd vdd sg13_lv_pmos w=4u l=1u ; load
XMAPT apt pb vdd vdd sg13_lv_pmos w=4u l=1u ; PMOS tail, about 3 uA
XMAP1 vp out apt vdd sg13_lv_pmos w=8u l=1u ; PMOS pair for the lower half of the range
XMAP2 ap rep apt vdd sg13_lv_pmos w=8u l=1u ; PMOS pair
XMAM1 ap ap vss vss sg13_lv_nmos w=1u l=1u ; load
XMAM2 vp ap vss vss sg13_lv_nmos w=1u l=1u ; load

* BUFFER INPUT SELECT
XMXON bin forceb out vss sg13_lv_nmos w=1u l=0.13u ; follows the output in normal operation
XMXOP bin force out vdd sg13_lv_pmos w=2u l=0.13u ; transmission gate
XMXSN bin force vset vss sg13_lv_nmos w=1u l=0.13u ; follows vset while forced
XMXSP bin forceb vset vdd sg13_lv_pmos w=2u l=0.13u ; transmission gate

* BUFFER
XMBNT bnt ibn vss vss sg13_lv_nmos w=4u l=1u ; NMOS tail, 12.5 uA
XMBNF bnf ibn vss vss sg13_lv_nmos w=12u l=1u ng=3 ; 37.5 uA more while forced: slew rate
XMBNFE bnt force bnf vss sg13_lv_nmos w=6u l=0.13u ng=3 ; force switch
XMBN1 bfb bin bnt vss sg13_lv_nmos w=4u l=1u ; NMOS pair, upper range; small, so vset sees little charge
XMBN2 bfa idle bnt vss sg13_lv_nmos w=4u l=1u ; NMOS pair
XMBPT bpt pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; PMOS tail, 12.5 uA
XMBPF bpf pb vdd vdd sg13_lv_pmos w=48u l=1u ng=6 ; 37.5 uA more while forced
XMBPFE bpt forceb bpf vdd sg13_lv_pmos w=12u l=0.13u ng=3 ; force switch
XMBP1 bgb bin bpt vdd sg13_lv_pmos w=16u l=2u ng=2 ; PMOS pair, lower range
XMBP2 bga idle bpt vdd sg13_lv_pmos w=16u l=2u ng=2 ; PMOS pair
XMBT1 bfa pb vdd vdd sg13_lv_pmos w=48u l=1u ng=6 ; 37.5 uA folding source: both pairs' drains sit at fixed, equal levels
XMBT2 bfb pb vdd vdd sg13_lv_pmos w=48u l=1u ng=6 ; folding source
XMBU1 bx1 bcp bfa vdd sg13_lv_pmos w=32u l=1u ng=4 ; cascode, long against DIBL
XMBU2 bx bcp bfb vdd sg13_lv_pmos w=32u l=1u ng=4 ; cascode
XMBD1 bx1 bx1 bga vss sg13_lv_nmos w=32u l=1u ng=4 ; stacked diodes: the two sink drains sit at exactly one level
XMBD2 bx bx1 bgb vss sg13_lv_nmos w=32u l=1u ng=4 ; cascode
XMBM1 bga bga vss vss sg13_lv_nmos w=64u l=2u ng=8 ; sink mirror
XMBM2 bgb bga vss vss sg13_lv_nmos w=64u l=2u ng=8 ; sink mirror
XMBPB bcp bcp vdd vdd sg13_lv_pmos w=1u l=2u ; cascode bias diode
XMBPI bcp ibn vss vss sg13_lv_nmos w=1u l=1u ; 3 uA out of it
XMBO idle bx vdd vdd sg13_lv_pmos w=160u l=0.5u ng=20 ; output stage: 400 uA while forced, 1.5 mA peak
XMBS idle ibn vss vss sg13_lv_nmos w=16u l=1u ng=4 ; 50 uA sink
XMBSF bsf ibn vss vss sg13_lv_nmos w=144u l=1u ng=36 ; 450 uA more sink while forced, for the falling steps
XMBSFE idle force bsf vss sg13_lv_nmos w=72u l=0.13u ng=18 ; force switch
XRZ bx bz vss rppd w=1u l=19.2u b=0 ; nulling resistor
XCC bz idle cap_cmim w=28u l=28u ; 1.2 pF Miller
XCI idle vss cap_cmim w=26u l=26u ; 1 pF: holds the idle branch through a pump pulse

* FORCE SWITCHES
XMFON out force idle vss sg13_lv_nmos w=4u l=0.13u ; drives the filter input while forced
XMFOP out forceb idle vdd sg13_lv_pmos w=8u l=0.13u ; transmission gate
XRISO idle ci vss rppd w=4u l=2u b=0 ; 150 ohm: isolates the buffer from C1, 12 ns with 80 pF
XMFCN c1 force ci vss sg13_lv_nmos w=64u l=0.13u ng=8 ; drives C1 directly, bypassing R1
XMFCP c1 forceb ci vdd sg13_lv_pmos w=128u l=0.13u ng=16 ; transmission gate

.ends cp
