v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:1 serializer} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=clk}
C {opin.sym} -120 -50 0 0 {name=p4 lab=q}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 10 0 0 {name=p6 lab=vss}
T {clock phases} -40 110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 200 0 0 {name=MNC1 model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3 fins SLVT: always on, lines ck up with ckb within 1 ps} -40 245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 200 0 0 {name=MPC1 model=pmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 230 0 1 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 170 0 1 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {3 fins SLVT: always on, pairs the NMOS} 600 245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 200 0 0 {name=MNC2 model=nmos_slvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 170 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1260 200 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6 fins SLVT: drives 14 clock gates} 1240 245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 200 0 0 {name=MPC2 model=pmos_slvt nfin=7 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 230 0 1 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1900 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1940 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {7 fins SLVT: PMOS weaker per fin} 1880 245 0 0 0.15 0.15 {}
T {d0 master, transparent while clk is high} -40 310 0 0 0.3 0.3 {}
C {nmos4.sym} 0 400 0 0 {name=MNL1t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=l1x}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: captures d0 at the falling edge} -40 445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 400 0 0 {name=MPL1t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 430 0 1 {name=l21 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 620 400 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 370 0 1 {name=l23 sig_type=std_logic lab=d0}
C {lab_pin.sym} 660 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 445 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 400 0 0 {name=MNL1i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 370 0 1 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1260 400 0 0 {name=l26 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 1300 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 445 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 400 0 0 {name=MPL1i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 430 0 1 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1900 400 0 0 {name=l30 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 1940 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 445 0 0 0.15 0.15 {}
C {pmos4.sym} 0 600 0 0 {name=MPL1fa model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=l1fp}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: keeper} -40 645 0 0 0.15 0.15 {}
C {pmos4.sym} 640 600 0 0 {name=MPL1fb model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 630 0 1 {name=l37 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 620 600 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 570 0 1 {name=l39 sig_type=std_logic lab=l1fp}
C {lab_pin.sym} 660 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while transparent} 600 645 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 600 0 0 {name=MNL1fb model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 570 0 1 {name=l41 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 1260 600 0 0 {name=l42 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 630 0 1 {name=l43 sig_type=std_logic lab=l1fn}
C {lab_pin.sym} 1300 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: keeper off while transparent} 1240 645 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 600 0 0 {name=MNL1fa model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 570 0 1 {name=l45 sig_type=std_logic lab=l1fn}
C {lab_pin.sym} 1900 600 0 0 {name=l46 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1940 630 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: keeper} 1880 645 0 0 0.15 0.15 {}
T {d0 slave, transparent while clk is low} -40 710 0 0 0.3 0.3 {}
C {nmos4.sym} 0 800 0 0 {name=MNL2t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=l2x}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: passes d0 on after the falling edge} -40 845 0 0 0.15 0.15 {}
C {pmos4.sym} 640 800 0 0 {name=MPL2t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 830 0 1 {name=l53 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 620 800 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 770 0 1 {name=l55 sig_type=std_logic lab=a1}
C {lab_pin.sym} 660 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 845 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 800 0 0 {name=MNL2i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 770 0 1 {name=l57 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 800 0 0 {name=l58 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1300 830 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 845 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 800 0 0 {name=MPL2i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 830 0 1 {name=l61 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1900 800 0 0 {name=l62 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1940 770 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 845 0 0 0.15 0.15 {}
C {pmos4.sym} 0 1000 0 0 {name=MPL2fa model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1030 0 1 {name=l65 sig_type=std_logic lab=l2fp}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 970 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {1 fin: keeper} -40 1045 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1000 0 0 {name=MPL2fb model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1030 0 1 {name=l69 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 620 1000 0 0 {name=l70 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 970 0 1 {name=l71 sig_type=std_logic lab=l2fp}
C {lab_pin.sym} 660 1000 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while transparent} 600 1045 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1000 0 0 {name=MNL2fb model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 970 0 1 {name=l73 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1260 1000 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1300 1030 0 1 {name=l75 sig_type=std_logic lab=l2fn}
C {lab_pin.sym} 1300 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: keeper off while transparent} 1240 1045 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 1000 0 0 {name=MNL2fa model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 970 0 1 {name=l77 sig_type=std_logic lab=l2fn}
C {lab_pin.sym} 1900 1000 0 0 {name=l78 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1940 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: keeper} 1880 1045 0 0 0.15 0.15 {}
T {d0 delay, keeps the mux input still until its select has switched} -40 1110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1200 0 0 {name=MNA3 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: delay stage} -40 1245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1200 0 0 {name=MPA3 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1230 0 1 {name=l85 sig_type=std_logic lab=a3}
C {lab_pin.sym} 620 1200 0 0 {name=l86 sig_type=std_logic lab=a2}
C {lab_pin.sym} 660 1170 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 600 1245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1200 0 0 {name=MNA4 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1170 0 1 {name=l89 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1260 1200 0 0 {name=l90 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1300 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: delay stage, restores the polarity} 1240 1245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1200 0 0 {name=MPA4 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1230 0 1 {name=l93 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1900 1200 0 0 {name=l94 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1940 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1245 0 0 0.15 0.15 {}
T {d1 master, transparent while clk is high} -40 1310 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1400 0 0 {name=MNL3t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1370 0 1 {name=l97 sig_type=std_logic lab=l3x}
C {lab_pin.sym} -20 1400 0 0 {name=l98 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1430 0 1 {name=l99 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: captures d1 at the falling edge} -40 1445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1400 0 0 {name=MPL3t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1430 0 1 {name=l101 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 620 1400 0 0 {name=l102 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 1370 0 1 {name=l103 sig_type=std_logic lab=d1}
C {lab_pin.sym} 660 1400 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 1445 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1400 0 0 {name=MNL3i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1370 0 1 {name=l105 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1260 1400 0 0 {name=l106 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 1300 1430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 1445 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1400 0 0 {name=MPL3i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1430 0 1 {name=l109 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1900 1400 0 0 {name=l110 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 1940 1370 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1400 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1445 0 0 0.15 0.15 {}
C {pmos4.sym} 0 1600 0 0 {name=MPL3fa model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1630 0 1 {name=l113 sig_type=std_logic lab=l3fp}
C {lab_pin.sym} -20 1600 0 0 {name=l114 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1570 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {1 fin: keeper} -40 1645 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1600 0 0 {name=MPL3fb model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1630 0 1 {name=l117 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 620 1600 0 0 {name=l118 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 1570 0 1 {name=l119 sig_type=std_logic lab=l3fp}
C {lab_pin.sym} 660 1600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while transparent} 600 1645 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1600 0 0 {name=MNL3fb model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1570 0 1 {name=l121 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 1260 1600 0 0 {name=l122 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 1630 0 1 {name=l123 sig_type=std_logic lab=l3fn}
C {lab_pin.sym} 1300 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {1 fin: keeper off while transparent} 1240 1645 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 1600 0 0 {name=MNL3fa model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1570 0 1 {name=l125 sig_type=std_logic lab=l3fn}
C {lab_pin.sym} 1900 1600 0 0 {name=l126 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1940 1630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {1 fin: keeper} 1880 1645 0 0 0.15 0.15 {}
T {d1 slave, transparent while clk is low} -40 1710 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1800 0 0 {name=MNL4t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1770 0 1 {name=l129 sig_type=std_logic lab=l4x}
C {lab_pin.sym} -20 1800 0 0 {name=l130 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 1830 0 1 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {1 fin: passes d1 on after the falling edge} -40 1845 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1800 0 0 {name=MPL4t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1830 0 1 {name=l133 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 620 1800 0 0 {name=l134 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 1770 0 1 {name=l135 sig_type=std_logic lab=b1}
C {lab_pin.sym} 660 1800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 1845 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1800 0 0 {name=MNL4i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1770 0 1 {name=l137 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1260 1800 0 0 {name=l138 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 1300 1830 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 1845 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1800 0 0 {name=MPL4i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1830 0 1 {name=l141 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1900 1800 0 0 {name=l142 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 1940 1770 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1800 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1845 0 0 0.15 0.15 {}
C {pmos4.sym} 0 2000 0 0 {name=MPL4fa model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 2030 0 1 {name=l145 sig_type=std_logic lab=l4fp}
C {lab_pin.sym} -20 2000 0 0 {name=l146 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1970 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {1 fin: keeper} -40 2045 0 0 0.15 0.15 {}
C {pmos4.sym} 640 2000 0 0 {name=MPL4fb model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 2030 0 1 {name=l149 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 620 2000 0 0 {name=l150 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 1970 0 1 {name=l151 sig_type=std_logic lab=l4fp}
C {lab_pin.sym} 660 2000 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while transparent} 600 2045 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 2000 0 0 {name=MNL4fb model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1970 0 1 {name=l153 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 1260 2000 0 0 {name=l154 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1300 2030 0 1 {name=l155 sig_type=std_logic lab=l4fn}
C {lab_pin.sym} 1300 2000 0 1 {name=l156 sig_type=std_logic lab=vss}
T {1 fin: keeper off while transparent} 1240 2045 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 2000 0 0 {name=MNL4fa model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1970 0 1 {name=l157 sig_type=std_logic lab=l4fn}
C {lab_pin.sym} 1900 2000 0 0 {name=l158 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1940 2030 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {1 fin: keeper} 1880 2045 0 0 0.15 0.15 {}
T {d1 hold latch, transparent while clk is high} -40 2110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 2200 0 0 {name=MNL5t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 2170 0 1 {name=l161 sig_type=std_logic lab=l5x}
C {lab_pin.sym} -20 2200 0 0 {name=l162 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 2230 0 1 {name=l163 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 2200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {1 fin: holds d1 back to the rising edge} -40 2245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 2200 0 0 {name=MPL5t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 2230 0 1 {name=l165 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 620 2200 0 0 {name=l166 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 2170 0 1 {name=l167 sig_type=std_logic lab=b2}
C {lab_pin.sym} 660 2200 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 2245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 2200 0 0 {name=MNL5i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 2170 0 1 {name=l169 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1260 2200 0 0 {name=l170 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 1300 2230 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2200 0 1 {name=l172 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 2245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 2200 0 0 {name=MPL5i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 2230 0 1 {name=l173 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1900 2200 0 0 {name=l174 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 1940 2170 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 2200 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 2245 0 0 0.15 0.15 {}
C {pmos4.sym} 0 2400 0 0 {name=MPL5fa model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 2430 0 1 {name=l177 sig_type=std_logic lab=l5fp}
C {lab_pin.sym} -20 2400 0 0 {name=l178 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 2370 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {1 fin: keeper} -40 2445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 2400 0 0 {name=MPL5fb model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 2430 0 1 {name=l181 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 620 2400 0 0 {name=l182 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 2370 0 1 {name=l183 sig_type=std_logic lab=l5fp}
C {lab_pin.sym} 660 2400 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while transparent} 600 2445 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 2400 0 0 {name=MNL5fb model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 2370 0 1 {name=l185 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 1260 2400 0 0 {name=l186 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 2430 0 1 {name=l187 sig_type=std_logic lab=l5fn}
C {lab_pin.sym} 1300 2400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {1 fin: keeper off while transparent} 1240 2445 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 2400 0 0 {name=MNL5fa model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 2370 0 1 {name=l189 sig_type=std_logic lab=l5fn}
C {lab_pin.sym} 1900 2400 0 0 {name=l190 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1940 2430 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {1 fin: keeper} 1880 2445 0 0 0.15 0.15 {}
T {d1 delay and polarity} -40 2510 0 0 0.3 0.3 {}
C {nmos4.sym} 0 2600 0 0 {name=MNB4 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 2570 0 1 {name=l193 sig_type=std_logic lab=b4}
C {lab_pin.sym} -20 2600 0 0 {name=l194 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 2630 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l196 sig_type=std_logic lab=vss}
T {1 fin: delay stage, restores the polarity} -40 2645 0 0 0.15 0.15 {}
C {pmos4.sym} 640 2600 0 0 {name=MPB4 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 2630 0 1 {name=l197 sig_type=std_logic lab=b4}
C {lab_pin.sym} 620 2600 0 0 {name=l198 sig_type=std_logic lab=b3}
C {lab_pin.sym} 660 2570 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2600 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 600 2645 0 0 0.15 0.15 {}
T {mux, d0 while clk is high and d1 while clk is low} -40 2710 0 0 0.3 0.3 {}
T {Clock devices sit at the rails so that no stack node left charged by an earlier bit shares its charge with nq.} -40 2740 0 0 0.2 0.2 {}
C {pmos4.sym} 0 2800 0 0 {name=MPMAb model=pmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 2830 0 1 {name=l201 sig_type=std_logic lab=map}
C {lab_pin.sym} -20 2800 0 0 {name=l202 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2770 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {4 fins SLVT: selects d0 while clk is high} -40 2845 0 0 0.15 0.15 {}
C {pmos4.sym} 640 2800 0 0 {name=MPMAa model=pmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 2830 0 1 {name=l205 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 2800 0 0 {name=l206 sig_type=std_logic lab=a4}
C {lab_pin.sym} 660 2770 0 1 {name=l207 sig_type=std_logic lab=map}
C {lab_pin.sym} 660 2800 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {4 fins SLVT: passes d0, next to the output} 600 2845 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 2800 0 0 {name=MNMAa model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 2770 0 1 {name=l209 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1260 2800 0 0 {name=l210 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1300 2830 0 1 {name=l211 sig_type=std_logic lab=man}
C {lab_pin.sym} 1300 2800 0 1 {name=l212 sig_type=std_logic lab=vss}
T {3 fins SLVT: passes d0, next to the output} 1240 2845 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 2800 0 0 {name=MNMAb model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 2770 0 1 {name=l213 sig_type=std_logic lab=man}
C {lab_pin.sym} 1900 2800 0 0 {name=l214 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1940 2830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2800 0 1 {name=l216 sig_type=std_logic lab=vss}
T {3 fins SLVT: selects d0 while clk is high} 1880 2845 0 0 0.15 0.15 {}
C {pmos4.sym} 0 3000 0 0 {name=MPMBb model=pmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 3030 0 1 {name=l217 sig_type=std_logic lab=mbp}
C {lab_pin.sym} -20 3000 0 0 {name=l218 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 2970 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {4 fins SLVT: selects d1 while clk is low} -40 3045 0 0 0.15 0.15 {}
C {pmos4.sym} 640 3000 0 0 {name=MPMBa model=pmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 3030 0 1 {name=l221 sig_type=std_logic lab=nq}
C {lab_pin.sym} 620 3000 0 0 {name=l222 sig_type=std_logic lab=b4}
C {lab_pin.sym} 660 2970 0 1 {name=l223 sig_type=std_logic lab=mbp}
C {lab_pin.sym} 660 3000 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {4 fins SLVT: passes d1, next to the output} 600 3045 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 3000 0 0 {name=MNMBa model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 2970 0 1 {name=l225 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1260 3000 0 0 {name=l226 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1300 3030 0 1 {name=l227 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 1300 3000 0 1 {name=l228 sig_type=std_logic lab=vss}
T {3 fins SLVT: passes d1, next to the output} 1240 3045 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 3000 0 0 {name=MNMBb model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 2970 0 1 {name=l229 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 1900 3000 0 0 {name=l230 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1940 3030 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 3000 0 1 {name=l232 sig_type=std_logic lab=vss}
T {3 fins SLVT: selects d1 while clk is low} 1880 3045 0 0 0.15 0.15 {}
T {output} -40 3110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 3200 0 0 {name=MNO model=nmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 3170 0 1 {name=l233 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 3200 0 0 {name=l234 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 3230 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l236 sig_type=std_logic lab=vss}
T {4 fins SLVT: clock-to-q near 20 ps at ss into the plate driver} -40 3245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 3200 0 0 {name=MPO model=pmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 3230 0 1 {name=l237 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 3200 0 0 {name=l238 sig_type=std_logic lab=nq}
C {lab_pin.sym} 660 3170 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 3200 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {5 fins SLVT: rise matched to the fall} 600 3245 0 0 0.15 0.15 {}
T {wire loads} -40 3370 0 0 0.3 0.3 {}
C {capa.sym} 0 3480 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 3450 0 0 {name=l241 sig_type=std_logic lab=ck}
C {lab_pin.sym} 0 3510 0 0 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 160 3480 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 3450 0 0 {name=l243 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 160 3510 0 0 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 320 3480 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 3450 0 0 {name=l245 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 320 3510 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 480 3480 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 3450 0 0 {name=l247 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 3510 0 0 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 640 3480 0 0 {name=CW5 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 640 3450 0 0 {name=l249 sig_type=std_logic lab=l1fp}
C {lab_pin.sym} 640 3510 0 0 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 800 3480 0 0 {name=CW6 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 800 3450 0 0 {name=l251 sig_type=std_logic lab=l1fn}
C {lab_pin.sym} 800 3510 0 0 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 960 3480 0 0 {name=CW7 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 960 3450 0 0 {name=l253 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 960 3510 0 0 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1120 3480 0 0 {name=CW8 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1120 3450 0 0 {name=l255 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1120 3510 0 0 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 1280 3480 0 0 {name=CW9 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1280 3450 0 0 {name=l257 sig_type=std_logic lab=l2fp}
C {lab_pin.sym} 1280 3510 0 0 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 1440 3480 0 0 {name=CW10 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1440 3450 0 0 {name=l259 sig_type=std_logic lab=l2fn}
C {lab_pin.sym} 1440 3510 0 0 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 1600 3480 0 0 {name=CW11 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1600 3450 0 0 {name=l261 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1600 3510 0 0 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 1760 3480 0 0 {name=CW12 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1760 3450 0 0 {name=l263 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1760 3510 0 0 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 1920 3480 0 0 {name=CW13 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1920 3450 0 0 {name=l265 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 1920 3510 0 0 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 2080 3480 0 0 {name=CW14 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 2080 3450 0 0 {name=l267 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2080 3510 0 0 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 2240 3480 0 0 {name=CW15 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 2240 3450 0 0 {name=l269 sig_type=std_logic lab=l3fp}
C {lab_pin.sym} 2240 3510 0 0 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 2400 3480 0 0 {name=CW16 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 2400 3450 0 0 {name=l271 sig_type=std_logic lab=l3fn}
C {lab_pin.sym} 2400 3510 0 0 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 2560 3480 0 0 {name=CW17 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 2560 3450 0 0 {name=l273 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 2560 3510 0 0 {name=l274 sig_type=std_logic lab=vss}
C {capa.sym} 2720 3480 0 0 {name=CW18 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 2720 3450 0 0 {name=l275 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2720 3510 0 0 {name=l276 sig_type=std_logic lab=vss}
C {capa.sym} 2880 3480 0 0 {name=CW19 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 2880 3450 0 0 {name=l277 sig_type=std_logic lab=l4fp}
C {lab_pin.sym} 2880 3510 0 0 {name=l278 sig_type=std_logic lab=vss}
C {capa.sym} 3040 3480 0 0 {name=CW20 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 3040 3450 0 0 {name=l279 sig_type=std_logic lab=l4fn}
C {lab_pin.sym} 3040 3510 0 0 {name=l280 sig_type=std_logic lab=vss}
C {capa.sym} 3200 3480 0 0 {name=CW21 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 3200 3450 0 0 {name=l281 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 3200 3510 0 0 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 3360 3480 0 0 {name=CW22 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 3360 3450 0 0 {name=l283 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3360 3510 0 0 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 3520 3480 0 0 {name=CW23 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 3520 3450 0 0 {name=l285 sig_type=std_logic lab=l5fp}
C {lab_pin.sym} 3520 3510 0 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 3680 3480 0 0 {name=CW24 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 3680 3450 0 0 {name=l287 sig_type=std_logic lab=l5fn}
C {lab_pin.sym} 3680 3510 0 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 3840 3480 0 0 {name=CW25 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 3840 3450 0 0 {name=l289 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3840 3510 0 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 4000 3480 0 0 {name=CW26 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 4000 3450 0 0 {name=l291 sig_type=std_logic lab=map}
C {lab_pin.sym} 4000 3510 0 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 4160 3480 0 0 {name=CW27 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 4160 3450 0 0 {name=l293 sig_type=std_logic lab=nq}
C {lab_pin.sym} 4160 3510 0 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 4320 3480 0 0 {name=CW28 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 4320 3450 0 0 {name=l295 sig_type=std_logic lab=man}
C {lab_pin.sym} 4320 3510 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 4480 3480 0 0 {name=CW29 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 4480 3450 0 0 {name=l297 sig_type=std_logic lab=mbp}
C {lab_pin.sym} 4480 3510 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 4640 3480 0 0 {name=CW30 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 4640 3450 0 0 {name=l299 sig_type=std_logic lab=mbn}
C {lab_pin.sym} 4640 3510 0 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 4800 3480 0 0 {name=CW31 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 4800 3450 0 0 {name=l301 sig_type=std_logic lab=q}
C {lab_pin.sym} 4800 3510 0 0 {name=l302 sig_type=std_logic lab=vss}
