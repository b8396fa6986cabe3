.subckt lock_det up dn pherr vdd vss

* SAMPLING CLOCKS
XCA0 ca0 dn vss vdd vss sg13g2_or2_1 ; the same gate as the data path, so that its delay cancels
XCA2 ca2 ca0 vdd vss sg13g2_inv_2 ; drives the RC; no buffer before it, so the gates' share grows with the setup
XRCA ca2 ca3 vss rppd w=1u l=13.8u b=0 ; 3.64 k with 22 fF: the share that sets the threshold; 150 ps pulses still pass
XMCA vss ca3 vss vss sg13_lv_nmos w=2.2u l=0.8u ; 22 fF gate in inversion over the edge: -4 % at ss, +4 % at ff, against rppd's +-10 %
XCA4 cka ca3 vdd vss sg13g2_inv_2 ; clock for the up sampler
XCB0 cb0 up vss vdd vss sg13g2_or2_1 ; as for dn
XCB2 cb2 cb0 vdd vss sg13g2_inv_2 ; drives the RC
XRCB cb2 cb3 vss rppd w=1u l=13.8u b=0 ; 3.64 k
XMCB vss cb3 vss vss sg13_lv_nmos w=2.2u l=0.8u ; 22 fF
XCB4 ckb cb3 vdd vss sg13g2_inv_2 ; clock for the dn sampler

* STRETCHED DATA
XSA upd up ckb vdd vss sg13g2_or2_1 ; up held high past its pulse, so that a late sample still sees it
XLA uld upd vdd vss sg13g2_inv_1 ; load that slows the data edge by a MOS-scaled few ps: sets where the band sits
XSB dnd dn cka vdd vss sg13g2_or2_1 ; dn held high past its pulse
XLB dld dnd vdd vss sg13g2_inv_1 ; load on the data edge

* SAMPLERS
XFA qa qan cka upd vdd vdd vss sg13g2_dfrbp_1 ; reads up just after dn rises: 0 when up came too late
XFB qb qbn ckb dnd vdd vdd vss sg13g2_dfrbp_1 ; reads dn just after up rises: 0 when dn came too late
XNP pherr qa qb vdd vss sg13g2_nand2_1 ; 1 when either reads 0

.ends lock_det
