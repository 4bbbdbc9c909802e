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
T {3 fins SLVT: always on, lines ck up with ckb} -40 245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 200 0 0 {name=MPC1 model=pmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 170 0 1 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 230 0 1 {name=l7 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {3 fins SLVT: always on, pairs the NMOS} 600 245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 200 0 0 {name=MNC2 model=nmos_slvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 170 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1260 200 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6 fins SLVT: drives 15 fins of clock gates} 1240 245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 200 0 0 {name=MPC2 model=pmos_slvt nfin=8 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1940 230 0 1 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1940 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {8 fins SLVT: ckb rises as ck falls, evens data and clock pad edges} 1880 245 0 0 0.15 0.15 {}
T {d0 master, transparent while clk is high} -40 310 0 0 0.3 0.3 {}
T {No keepers. A store node holds its level as charge for at most 500 ps, at the 1 GHz level, and leakage moves it by less than 20 mV in that time at ss 100 C. The NMOS pass devices are SLVT because with LVT ones the tx bench finds no operating point at ff -20 C, where the floating store nodes leak too little.} -40 340 0 0 0.2 0.2 {}
C {nmos4.sym} 0 430 0 0 {name=MNL1t model=nmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 400 0 1 {name=l17 sig_type=std_logic lab=l1x}
C {lab_pin.sym} -20 430 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 460 0 1 {name=l19 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 430 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin SLVT: captures d0 at the falling edge} -40 475 0 0 0.15 0.15 {}
C {pmos4.sym} 640 430 0 0 {name=MPL1t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 400 0 1 {name=l21 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 430 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 460 0 1 {name=l23 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 660 430 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 475 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 430 0 0 {name=MNL1i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 400 0 1 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1260 430 0 0 {name=l26 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 1300 460 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 430 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 475 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 430 0 0 {name=MPL1i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 400 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 430 0 0 {name=l30 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 1940 460 0 1 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1940 430 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 475 0 0 0.15 0.15 {}
T {d0 slave, transparent while clk is low} -40 540 0 0 0.3 0.3 {}
C {nmos4.sym} 0 630 0 0 {name=MNL2t model=nmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 600 0 1 {name=l33 sig_type=std_logic lab=l2x}
C {lab_pin.sym} -20 630 0 0 {name=l34 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 660 0 1 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 630 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 fin SLVT: passes d0 on after the falling edge} -40 675 0 0 0.15 0.15 {}
C {pmos4.sym} 640 630 0 0 {name=MPL2t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 600 0 1 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 630 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 660 0 1 {name=l39 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 660 630 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 675 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 630 0 0 {name=MNL2i model=nmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 600 0 1 {name=l41 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 630 0 0 {name=l42 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1300 660 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 630 0 1 {name=l44 sig_type=std_logic lab=vss}
T {4 fins SLVT: drives q through the mux} 1240 675 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 630 0 0 {name=MPL2i model=pmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 600 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 630 0 0 {name=l46 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 1940 660 0 1 {name=l47 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1940 630 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {5 fins SLVT: matches the pull-down} 1880 675 0 0 0.15 0.15 {}
T {d1 master, transparent while clk is high} -40 740 0 0 0.3 0.3 {}
C {nmos4.sym} 0 830 0 0 {name=MNL3t model=nmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 800 0 1 {name=l49 sig_type=std_logic lab=l3x}
C {lab_pin.sym} -20 830 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 860 0 1 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 830 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin SLVT: captures d1 at the falling edge} -40 875 0 0 0.15 0.15 {}
C {pmos4.sym} 640 830 0 0 {name=MPL3t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 800 0 1 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 830 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 860 0 1 {name=l55 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 660 830 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 875 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 830 0 0 {name=MNL3i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 800 0 1 {name=l57 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1260 830 0 0 {name=l58 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 1300 860 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 830 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 875 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 830 0 0 {name=MPL3i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 800 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 830 0 0 {name=l62 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 1940 860 0 1 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1940 830 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 875 0 0 0.15 0.15 {}
T {d1 slave, transparent while clk is low} -40 940 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1030 0 0 {name=MNL4t model=nmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1000 0 1 {name=l65 sig_type=std_logic lab=l4x}
C {lab_pin.sym} -20 1030 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 1060 0 1 {name=l67 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1030 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 fin SLVT: passes d1 on after the falling edge} -40 1075 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1030 0 0 {name=MPL4t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1000 0 1 {name=l69 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 1030 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 1060 0 1 {name=l71 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 660 1030 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 1075 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1030 0 0 {name=MNL4i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1000 0 1 {name=l73 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1260 1030 0 0 {name=l74 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 1300 1060 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1030 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 1075 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1030 0 0 {name=MPL4i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1000 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1030 0 0 {name=l78 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 1940 1060 0 1 {name=l79 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1940 1030 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1075 0 0 0.15 0.15 {}
T {d1 hold, transparent while clk is high} -40 1140 0 0 0.3 0.3 {}
T {The inverter behind the d1 hold latch restores the polarity and delays b4, so b4 moves after its select shuts at the rising edge.} -40 1170 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1260 0 0 {name=MNL5t model=nmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1230 0 1 {name=l81 sig_type=std_logic lab=l5x}
C {lab_pin.sym} -20 1260 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1290 0 1 {name=l83 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1260 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 fin SLVT: holds d1 through the next falling edge} -40 1305 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1260 0 0 {name=MPL5t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1230 0 1 {name=l85 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 1260 0 0 {name=l86 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 1290 0 1 {name=l87 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 660 1260 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 1305 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1260 0 0 {name=MNL5i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1230 0 1 {name=l89 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1260 1260 0 0 {name=l90 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 1300 1290 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1260 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: drives the b4 inverter} 1240 1305 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1260 0 0 {name=MPL5i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1230 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1260 0 0 {name=l94 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 1940 1290 0 1 {name=l95 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1940 1260 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1305 0 0 0.15 0.15 {}
C {nmos4.sym} 0 1460 0 0 {name=MNB4 model=nmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1430 0 1 {name=l97 sig_type=std_logic lab=b4}
C {lab_pin.sym} -20 1460 0 0 {name=l98 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 1490 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1460 0 1 {name=l100 sig_type=std_logic lab=vss}
T {4 fins SLVT: drives q through the mux} -40 1505 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1460 0 0 {name=MPB4 model=pmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1430 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1460 0 0 {name=l102 sig_type=std_logic lab=b3}
C {lab_pin.sym} 660 1490 0 1 {name=l103 sig_type=std_logic lab=b4}
C {lab_pin.sym} 660 1460 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {5 fins SLVT: matches the pull-down} 600 1505 0 0 0.15 0.15 {}
T {output mux} -40 1570 0 0 0.3 0.3 {}
T {a2 and b4 change a latch and an inverter delay after the edge that shuts their pass gate, so each mux input changes only while the other is selected.} -40 1600 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1690 0 0 {name=MNMA model=nmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1660 0 1 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1690 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1720 0 1 {name=l107 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1690 0 1 {name=l108 sig_type=std_logic lab=vss}
T {5 fins SLVT: passes a2 while clk is high} -40 1735 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1690 0 0 {name=MPMA model=pmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1660 0 1 {name=l109 sig_type=std_logic lab=a2}
C {lab_pin.sym} 620 1690 0 0 {name=l110 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 1720 0 1 {name=l111 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 1690 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {5 fins SLVT: as the NMOS, evens rising and falling pad edges} 600 1735 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1690 0 0 {name=MNMB model=nmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1660 0 1 {name=l113 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 1690 0 0 {name=l114 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1300 1720 0 1 {name=l115 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1300 1690 0 1 {name=l116 sig_type=std_logic lab=vss}
T {5 fins SLVT: passes b4 while clk is low} 1240 1735 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1690 0 0 {name=MPMB model=pmos_slvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1660 0 1 {name=l117 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1900 1690 0 0 {name=l118 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1940 1720 0 1 {name=l119 sig_type=std_logic lab=q}
C {lab_pin.sym} 1940 1690 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {5 fins SLVT: as the NMOS, evens rising and falling pad edges} 1880 1735 0 0 0.15 0.15 {}
T {wire loads} -40 1800 0 0 0.3 0.3 {}
C {capa.sym} 0 1910 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 1880 0 0 {name=l121 sig_type=std_logic lab=ck}
C {lab_pin.sym} 0 1940 0 0 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 160 1910 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 1880 0 0 {name=l123 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 160 1940 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 320 1910 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 1880 0 0 {name=l125 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 320 1940 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 480 1910 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 1880 0 0 {name=l127 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 1940 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 640 1910 0 0 {name=CW5 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 640 1880 0 0 {name=l129 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 640 1940 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 800 1910 0 0 {name=CW6 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 800 1880 0 0 {name=l131 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 1940 0 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 960 1910 0 0 {name=CW7 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 960 1880 0 0 {name=l133 sig_type=std_logic lab=l3x}
C {lab_pin.sym} 960 1940 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1910 0 0 {name=CW8 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1120 1880 0 0 {name=l135 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1120 1940 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1910 0 0 {name=CW9 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1280 1880 0 0 {name=l137 sig_type=std_logic lab=l4x}
C {lab_pin.sym} 1280 1940 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1910 0 0 {name=CW10 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1440 1880 0 0 {name=l139 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1440 1940 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1910 0 0 {name=CW11 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1880 0 0 {name=l141 sig_type=std_logic lab=l5x}
C {lab_pin.sym} 1600 1940 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1910 0 0 {name=CW12 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1760 1880 0 0 {name=l143 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1760 1940 0 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 0 2050 0 0 {name=CW13 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 2020 0 0 {name=l145 sig_type=std_logic lab=b4}
C {lab_pin.sym} 0 2080 0 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 160 2050 0 0 {name=CW14 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 2020 0 0 {name=l147 sig_type=std_logic lab=q}
C {lab_pin.sym} 160 2080 0 0 {name=l148 sig_type=std_logic lab=vss}
