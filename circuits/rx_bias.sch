v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx bias} -400 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {opin.sym} -400 40 0 0 {name=p2 lab=ibias}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {res.sym} 200 0 0 0 {name=R1 m=1 value="\{30k*r_scale\}"}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=ibias}
T {30k: about 15 uA of reference at tt} 230 40 0 0 0.15 0.15 {}
C {nmos4.sym} 460 0 0 0 {name=M1 model=nmos_lvt nfin=12 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 -30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {12 fins: 1.25 uA a fin, the density every mirror copies} 490 40 0 0 0.15 0.15 {}
C {capa.sym} 720 0 0 0 {name=C1 m=1 value="\{2p*c_scale\}"}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 pF: one full edge moves ibias by about 7 mV} 750 40 0 0 0.15 0.15 {}
C {res.sym} 980 0 0 0 {name=R2 m=1 value="\{290*r_scale\}"}
C {lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=node}
C {lab_pin.sym} 980 30 0 0 {name=l10 sig_type=std_logic lab=h}
T {290 ohm: most of the 400 ohm, so tau spreads less than a MOS alone} 1010 40 0 0 0.15 0.15 {}
C {nmos4.sym} 1240 0 0 0 {name=M2 model=nmos_slvt nfin=90 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 sig_type=std_logic lab=h}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 30 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {90 slvt fins, gate at vdd: the triode rest of the hold resistance} 1270 40 0 0 0.15 0.15 {}
C {capa.sym} 1500 0 0 0 {name=Cw_ibias m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {estimated wire load} 1530 40 0 0 0.15 0.15 {}
C {capa.sym} 200 200 0 0 {name=Cw_node m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 200 170 0 0 {name=l17 sig_type=std_logic lab=node}
C {lab_pin.sym} 200 230 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 230 240 0 0 0.15 0.15 {}
C {capa.sym} 460 200 0 0 {name=Cw_h m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 460 170 0 0 {name=l19 sig_type=std_logic lab=h}
C {lab_pin.sym} 460 230 0 0 {name=l20 sig_type=std_logic lab=vss}
T {estimated wire load} 490 240 0 0 0.15 0.15 {}
