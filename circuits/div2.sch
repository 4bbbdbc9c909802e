v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by two} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=clkb}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=rst}
C {opin.sym} -120 -50 0 0 {name=p4 lab=q}
C {opin.sym} -120 -20 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vss}
T {master, transparent while clk is low} -40 110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 200 0 0 {name=MNT1 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=din}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 fin: master input} -40 245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 200 0 0 {name=MPT1 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 230 0 1 {name=l5 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 170 0 1 {name=l7 sig_type=std_logic lab=din}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS} 600 245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 200 0 0 {name=MNI1 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 170 0 1 {name=l9 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1260 200 0 0 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 1300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate and the keeper} 1240 245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 200 0 0 {name=MPI1 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 230 0 1 {name=l13 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1900 200 0 0 {name=l14 sig_type=std_logic lab=m}
C {lab_pin.sym} 1940 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 245 0 0 0.15 0.15 {}
C {pmos4.sym} 0 400 0 0 {name=MPF1a model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=f1p}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: master keeper} -40 445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 400 0 0 {name=MPF1b model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 430 0 1 {name=l21 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 400 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 370 0 1 {name=l23 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 660 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: keeper on while clk is high} 600 445 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 400 0 0 {name=MNF1b model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 370 0 1 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 1260 400 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 430 0 1 {name=l27 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1300 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: keeper on while clk is high} 1240 445 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 400 0 0 {name=MNF1a model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 370 0 1 {name=l29 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1900 400 0 0 {name=l30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1940 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: master keeper} 1880 445 0 0 0.15 0.15 {}
T {slave, transparent while clk is high} -40 510 0 0 0.3 0.3 {}
C {nmos4.sym} 0 600 0 0 {name=MNT2 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: slave input} -40 645 0 0 0.15 0.15 {}
C {pmos4.sym} 640 600 0 0 {name=MPT2 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 630 0 1 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 600 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 570 0 1 {name=l39 sig_type=std_logic lab=mb}
C {lab_pin.sym} 660 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS} 600 645 0 0 0.15 0.15 {}
C {pmos4.sym} 1280 600 0 0 {name=MPN1a model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 630 0 1 {name=l41 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 1260 600 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1300 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {4 fins: two in series drive q} 1240 645 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 600 0 0 {name=MPN1b model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 630 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 1900 600 0 0 {name=l46 sig_type=std_logic lab=s}
C {lab_pin.sym} 1940 570 0 1 {name=l47 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 1940 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {4 fins: two in series drive q} 1880 645 0 0 0.15 0.15 {}
C {nmos4.sym} 0 800 0 0 {name=MNN1a model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: q falls as fast as it rises} -40 845 0 0 0.15 0.15 {}
C {nmos4.sym} 640 800 0 0 {name=MNN1b model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 770 0 1 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 800 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 830 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: reset holds q low} 600 845 0 0 0.15 0.15 {}
C {pmos4.sym} 1280 800 0 0 {name=MPF2a model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 830 0 1 {name=l57 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 1260 800 0 0 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 770 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: slave keeper} 1240 845 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 800 0 0 {name=MPF2b model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 830 0 1 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 1900 800 0 0 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1940 770 0 1 {name=l63 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 1940 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: keeper on while clk is low} 1880 845 0 0 0.15 0.15 {}
C {nmos4.sym} 0 1000 0 0 {name=MNF2b model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1030 0 1 {name=l67 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: keeper on while clk is low} -40 1045 0 0 0.15 0.15 {}
C {nmos4.sym} 640 1000 0 0 {name=MNF2a model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 970 0 1 {name=l69 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 620 1000 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 1030 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1 fin: slave keeper} 600 1045 0 0 0.15 0.15 {}
T {toggle feedback} -40 1110 0 0 0.3 0.3 {}
T {Reset forces din low as well as q, so the master holds zero and q stays low when reset is released in either clock phase.} -40 1140 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1200 0 0 {name=MPN2a model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1230 0 1 {name=l73 sig_type=std_logic lab=n2p}
C {lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 1170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 fins: two in series feed the master} -40 1245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1200 0 0 {name=MPN2b model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1230 0 1 {name=l77 sig_type=std_logic lab=din}
C {lab_pin.sym} 620 1200 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 1170 0 1 {name=l79 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 660 1200 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {2 fins: two in series feed the master} 600 1245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1200 0 0 {name=MNN2a model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1170 0 1 {name=l81 sig_type=std_logic lab=din}
C {lab_pin.sym} 1260 1200 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 1230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: feeds one pass gate} 1240 1245 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 1200 0 0 {name=MNN2b model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1170 0 1 {name=l85 sig_type=std_logic lab=din}
C {lab_pin.sym} 1900 1200 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1940 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: reset clears the master} 1880 1245 0 0 0.15 0.15 {}
T {complement output} -40 1310 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1400 0 0 {name=MNI2 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1370 0 1 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1400 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {2 fins: drives a buffer or divider input} -40 1445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1400 0 0 {name=MPI2 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1430 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 1400 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 1370 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {2 fins: matches the pull-down} 600 1445 0 0 0.15 0.15 {}
T {wire loads} -40 1570 0 0 0.3 0.3 {}
C {capa.sym} 0 1680 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 1650 0 0 {name=l97 sig_type=std_logic lab=m}
C {lab_pin.sym} 0 1710 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 160 1680 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 1650 0 0 {name=l99 sig_type=std_logic lab=din}
C {lab_pin.sym} 160 1710 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 320 1680 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 1650 0 0 {name=l101 sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 1710 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 480 1680 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 1650 0 0 {name=l103 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 480 1710 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 640 1680 0 0 {name=CW5 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 640 1650 0 0 {name=l105 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 640 1710 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 800 1680 0 0 {name=CW6 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 800 1650 0 0 {name=l107 sig_type=std_logic lab=s}
C {lab_pin.sym} 800 1710 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 960 1680 0 0 {name=CW7 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 960 1650 0 0 {name=l109 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 960 1710 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1680 0 0 {name=CW8 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1120 1650 0 0 {name=l111 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 1710 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1680 0 0 {name=CW9 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1280 1650 0 0 {name=l113 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 1280 1710 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1680 0 0 {name=CW10 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1440 1650 0 0 {name=l115 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 1440 1710 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1680 0 0 {name=CW11 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1650 0 0 {name=l117 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1600 1710 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1680 0 0 {name=CW12 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1760 1650 0 0 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1760 1710 0 0 {name=l120 sig_type=std_logic lab=vss}
