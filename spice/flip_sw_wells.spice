* well devices of flip_sw, which its layout does not draw as devices
* simulated beside the extracted flip_sw. Magic writes the floor of each well
* junction as a capacitor (p-well over deep n-well on S and VR, deep n-well over
* the substrate on VR and VSS), so each device below carries the kit's dc current
* with no floor capacitance. The sidewalls, which Magic leaves out, keep the kit's.

.subckt flip_sw_wells LX PZN S VR VSS

* drains over the p-well on S and the deep n-well on VR: 180 strips of 0.29 x 10 um
* on each of LX and PZN, 522 um2 of emitter or 261 units of 2 um2
qlx VR S LX VSS flip_sw_npn m=261
qpzn VR S PZN VSS flip_sw_npn m=261

* p-well to deep n-well: 101.03 x 77.94 um inside the deep n-well's ring, less the
* 1044 um2 under the drains that the npns' collector junctions already hold
dpw S VR flip_sw_pw2dn area=6830 pj=357.9

* deep n-well to substrate: 103.09 x 80.00 um
ddnw VSS VR flip_sw_ps2dn area=8247 pj=366.2

* sky130_fd_pr__npn_05v5_W1p00L2p00 of the kit's combined/continuous/models_bjt.spice,
* with the process corner terms of its sheet resistances and no mismatch; cje, cjc
* and cjs are zero because the emitter junction is the switch's drain and the other
* two are the wells' floors
* dkisnpn1x2 and dkbfnpn1x2 are the kit's nominal values, because signoff's header
* leaves out the kit's montecarlo parameters that define them; the npn's own
* corner spread is therefore not simulated
.param dkisnpn1x2=9.0950e-01 dkbfnpn1x2=9.6759e-01
.param var_is={1/sw_func_rdn**2} var_bf={(sw_func_pw_rs*sw_pw_rs_mc)**2.2}
.model flip_sw_npn npn level=1 tref=30 dcap=2
+ cjc=0 cje=0 cjs=0 fc=0.5 mjc=0.33982 mje=0.44 mjs=0.49 vjc=0.58758 vje=0.729 vjs=0.5348
+ xcjc=1 itf={2.6e-03+7e-3} ptf=20 tf={6.34041e-011+4.5e-11} tr=0 vtf={0.5+0.0} xtf={2.0+0.9}
+ af=1.595 kf=3.5568689e-11
+ is={7.98e-018*dkisnpn1x2*var_is} bf={37.54*dkbfnpn1x2*var_bf} vaf={100/var_bf} ise=5.77e-016
+ nf=1.0405 ikf=0.0011462 subs=1 rb=885.61 re=15.0 irb=4.424e-005 rc=61.677 rbm=256.08
+ ne=1.7924 ns=1.0 br=1 ibc=0 iss=0 nr=0.96012 var=0 ikr=4.032e-008 nkf=0.5 isc=0
+ xtb=0 xti=1.0713 eg=1.188 gap1=0 gap2=0 ctc=0 cte=0 cts=0 tlev=0 tlevc=0
+ tvjc=0 tvje=0 tvjs=0 tis1=0 tise1=0 tisc1=0 tnf1=4.208e-005 tnr1=-0.000522 tne1=0 tnc1=0
+ tbf1=0.00776 tbr1=0 tiss1=0 tvaf1=0 tvar1=0 tikf1=-0.0074 tikr1=0 tns1=0
+ trb1=0 trc1=0 tre1=0 tirb1=0 tmjc1=0 tmje1=0 tmjs1=0 ttf1=0 titf1=0 ttr1=0
+ tis2=4e-012 tise2=0 tisc2=0 tnf2=-3.372e-007 tnr2=1.8e-006 tne2=0 tnc2=0 tbf2=6.48e-006 tbr2=0
+ tiss2=0 tvaf2=0 tvar2=0 tikf2=4e-005 tikr2=0 tns2=0 trb2=0 trc2=0 tre2=0 tirb2=0
+ tmjc2=0 tmje2=0 tmjs2=0 ttf2=0 titf2=0

* sky130_fd_pr__model__parasitic__diode_pw2dn of combined/continuous/models_diodes.spice
* with cj at zero. rs is left out too: the kit's 900e-12 over the full area is near
* 1e-13 ohm, whose roundoff stalls the solver with the anode on S
* (doc/notes/flip-kit-diode-stall.md)
.model flip_sw_pw2dn d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0

* sky130_fd_pr__model__parasitic__diode_ps2dn of the same file with cj at zero
.model flip_sw_ps2dn d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs={900*1e-12} ik={2.08e-009/1e-12} ikr={0/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
.ends flip_sw_wells
