v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det rise} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=thr0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=thr1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=thr2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=thr3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=thr4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=thr5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {opin.sym} -400 320 0 0 {name=p9 lab=out}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {nmos4.sym} 200 0 0 0 {name=M1 model=nmos_lvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8 fins: IA near 10 uA at rest, gate on the RX node} 230 40 0 0 0.15 0.15 {}
C {pmos4.sym} 460 0 0 0 {name=M2 model=pmos_lvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {8 fins: same density as M1, so code steps stay even} 490 40 0 0 0.15 0.15 {}
C {nmos4.sym} 720 0 0 0 {name=M3 model=nmos_lvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 fins: copies IA into the load diode} 750 40 0 0 0.15 0.15 {}
C {pmos4.sym} 980 0 0 0 {name=M4 model=pmos_lvt nfin=70 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {70 fins: carries IA and all trim current, X near 1.1 at code 0} 1010 40 0 0 0.15 0.15 {}
C {res.sym} 1240 0 0 0 {name=R1 m=1 value="\{1.6k*r_scale\}"}
C {lab_pin.sym} 1240 -30 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1240 30 0 0 {name=l18 sig_type=std_logic lab=pg}
T {1.6k: 2 mV of load gate offset per code} 1270 40 0 0 0.15 0.15 {}
C {nmos4.sym} 1500 0 0 0 {name=M10 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1 fin: trim bit 0, binary weight} 1530 40 0 0 0.15 0.15 {}
C {nmos4.sym} 200 200 0 0 {name=M11 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 170 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 200 0 0 {name=l24 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=t0}
C {lab_pin.sym} 220 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {1 fin: bit high, current through R1} 230 240 0 0 0.15 0.15 {}
C {pmos4.sym} 460 200 0 0 {name=M12 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 230 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 200 0 0 {name=l28 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 480 170 0 0 {name=l29 sig_type=std_logic lab=t0}
C {lab_pin.sym} 480 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {1 fin: bit low, current straight to M4} 490 240 0 0 0.15 0.15 {}
C {nmos4.sym} 720 200 0 0 {name=M14 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 170 0 0 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 200 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2 fins: trim bit 1, binary weight} 750 240 0 0 0.15 0.15 {}
C {nmos4.sym} 980 200 0 0 {name=M15 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 170 0 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 200 0 0 {name=l36 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 1000 230 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {1 fin: bit high, current through R1} 1010 240 0 0 0.15 0.15 {}
C {pmos4.sym} 1240 200 0 0 {name=M16 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 230 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 1260 170 0 0 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1260 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {1 fin: bit low, current straight to M4} 1270 240 0 0 0.15 0.15 {}
C {nmos4.sym} 1500 200 0 0 {name=M18 model=nmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 170 0 0 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1480 200 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {4 fins: trim bit 2, binary weight} 1530 240 0 0 0.15 0.15 {}
C {nmos4.sym} 200 400 0 0 {name=M19 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 370 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 400 0 0 {name=l48 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} 220 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 fins: bit high, current through R1} 230 440 0 0 0.15 0.15 {}
C {pmos4.sym} 460 400 0 0 {name=M20 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 430 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 400 0 0 {name=l52 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 480 370 0 0 {name=l53 sig_type=std_logic lab=t2}
C {lab_pin.sym} 480 400 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {2 fins: bit low, current straight to M4} 490 440 0 0 0.15 0.15 {}
C {nmos4.sym} 720 400 0 0 {name=M22 model=nmos_lvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 370 0 0 {name=l55 sig_type=std_logic lab=t3}
C {lab_pin.sym} 700 400 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {8 fins: trim bit 3, binary weight} 750 440 0 0 0.15 0.15 {}
C {nmos4.sym} 980 400 0 0 {name=M23 model=nmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 370 0 0 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 400 0 0 {name=l60 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 1000 430 0 0 {name=l61 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1000 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {4 fins: bit high, current through R1} 1010 440 0 0 0.15 0.15 {}
C {pmos4.sym} 1240 400 0 0 {name=M24 model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 430 0 0 {name=l63 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 1260 370 0 0 {name=l65 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1260 400 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {4 fins: bit low, current straight to M4} 1270 440 0 0 0.15 0.15 {}
C {nmos4.sym} 1500 400 0 0 {name=M26 model=nmos_lvt nfin=16 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 370 0 0 {name=l67 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1480 400 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 430 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l70 sig_type=std_logic lab=vss}
T {16 fins: trim bit 4, binary weight} 1530 440 0 0 0.15 0.15 {}
C {nmos4.sym} 200 600 0 0 {name=M27 model=nmos_lvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 570 0 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 600 0 0 {name=l72 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=t4}
C {lab_pin.sym} 220 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {8 fins: bit high, current through R1} 230 640 0 0 0.15 0.15 {}
C {pmos4.sym} 460 600 0 0 {name=M28 model=pmos_lvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 630 0 0 {name=l75 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 600 0 0 {name=l76 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 480 570 0 0 {name=l77 sig_type=std_logic lab=t4}
C {lab_pin.sym} 480 600 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {8 fins: bit low, current straight to M4} 490 640 0 0 0.15 0.15 {}
C {nmos4.sym} 720 600 0 0 {name=M30 model=nmos_lvt nfin=32 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 570 0 0 {name=l79 sig_type=std_logic lab=t5}
C {lab_pin.sym} 700 600 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 740 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {32 fins: trim bit 5, binary weight} 750 640 0 0 0.15 0.15 {}
C {nmos4.sym} 980 600 0 0 {name=M31 model=nmos_lvt nfin=16 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 570 0 0 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 600 0 0 {name=l84 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 1000 630 0 0 {name=l85 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1000 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {16 fins: bit high, current through R1} 1010 640 0 0 0.15 0.15 {}
C {pmos4.sym} 1240 600 0 0 {name=M32 model=pmos_lvt nfin=16 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 630 0 0 {name=l87 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 1260 570 0 0 {name=l89 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1260 600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {16 fins: bit low, current straight to M4} 1270 640 0 0 0.15 0.15 {}
C {nmos4.sym} 1500 600 0 0 {name=Mo0n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 570 0 0 {name=l91 sig_type=std_logic lab=o0}
C {lab_pin.sym} 1480 600 0 0 {name=l92 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 630 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {1/4 fins: trips high, early on a small drop of x} 1530 640 0 0 0.15 0.15 {}
C {pmos4.sym} 200 800 0 0 {name=Mo0p model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 830 0 0 {name=l95 sig_type=std_logic lab=o0}
C {lab_pin.sym} 180 800 0 0 {name=l96 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 770 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {nmos4.sym} 460 800 0 0 {name=Mo1n model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 770 0 0 {name=l99 sig_type=std_logic lab=o1}
C {lab_pin.sym} 440 800 0 0 {name=l100 sig_type=std_logic lab=o0}
C {lab_pin.sym} 480 830 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l102 sig_type=std_logic lab=vss}
T {2/2 fins: restores the edge} 490 840 0 0 0.15 0.15 {}
C {pmos4.sym} 720 800 0 0 {name=Mo1p model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 830 0 0 {name=l103 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 800 0 0 {name=l104 sig_type=std_logic lab=o0}
C {lab_pin.sym} 740 770 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 800 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {nmos4.sym} 980 800 0 0 {name=Mo2n model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 770 0 0 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 800 0 0 {name=l108 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1000 830 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 800 0 0 {name=l110 sig_type=std_logic lab=vss}
T {2/2 fins: drives the latch set input} 1010 840 0 0 0.15 0.15 {}
C {pmos4.sym} 1240 800 0 0 {name=Mo2p model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 830 0 0 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1260 770 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {capa.sym} 1500 800 0 0 {name=Cw_x m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1500 770 0 0 {name=l115 sig_type=std_logic lab=x}
C {lab_pin.sym} 1500 830 0 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load} 1530 840 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=Cw_pd m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 200 970 0 0 {name=l117 sig_type=std_logic lab=pd}
C {lab_pin.sym} 200 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load} 230 1040 0 0 0.15 0.15 {}
C {capa.sym} 460 1000 0 0 {name=Cw_pg m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 460 970 0 0 {name=l119 sig_type=std_logic lab=pg}
C {lab_pin.sym} 460 1030 0 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 490 1040 0 0 0.15 0.15 {}
C {capa.sym} 720 1000 0 0 {name=Cw_t0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 720 970 0 0 {name=l121 sig_type=std_logic lab=t0}
C {lab_pin.sym} 720 1030 0 0 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire load} 750 1040 0 0 0.15 0.15 {}
C {capa.sym} 980 1000 0 0 {name=Cw_t1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 980 970 0 0 {name=l123 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 1030 0 0 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire load} 1010 1040 0 0 0.15 0.15 {}
C {capa.sym} 1240 1000 0 0 {name=Cw_t2 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1240 970 0 0 {name=l125 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1240 1030 0 0 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire load} 1270 1040 0 0 0.15 0.15 {}
C {capa.sym} 1500 1000 0 0 {name=Cw_t3 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1500 970 0 0 {name=l127 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1500 1030 0 0 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire load} 1530 1040 0 0 0.15 0.15 {}
C {capa.sym} 200 1200 0 0 {name=Cw_t4 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 200 1170 0 0 {name=l129 sig_type=std_logic lab=t4}
C {lab_pin.sym} 200 1230 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load} 230 1240 0 0 0.15 0.15 {}
C {capa.sym} 460 1200 0 0 {name=Cw_t5 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 460 1170 0 0 {name=l131 sig_type=std_logic lab=t5}
C {lab_pin.sym} 460 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
T {estimated wire load} 490 1240 0 0 0.15 0.15 {}
C {capa.sym} 720 1200 0 0 {name=Cw_o0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 720 1170 0 0 {name=l133 sig_type=std_logic lab=o0}
C {lab_pin.sym} 720 1230 0 0 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire load} 750 1240 0 0 0.15 0.15 {}
C {capa.sym} 980 1200 0 0 {name=Cw_o1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 980 1170 0 0 {name=l135 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 1230 0 0 {name=l136 sig_type=std_logic lab=vss}
T {estimated wire load} 1010 1240 0 0 0.15 0.15 {}
C {capa.sym} 1240 1200 0 0 {name=Cw_out m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1240 1170 0 0 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 1230 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 1270 1240 0 0 0.15 0.15 {}
