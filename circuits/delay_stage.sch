v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe delay stage} -200 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 20 0 0 {name=p2 lab=c0}
C {ipin.sym} -200 40 0 0 {name=p3 lab=c1}
C {ipin.sym} -200 60 0 0 {name=p4 lab=c2}
C {ipin.sym} -200 80 0 0 {name=p5 lab=c3}
C {ipin.sym} -200 100 0 0 {name=p6 lab=c4}
C {ipin.sym} -200 120 0 0 {name=p7 lab=c5}
C {ipin.sym} -200 140 0 0 {name=p8 lab=c6}
C {opin.sym} -200 160 0 0 {name=p9 lab=out}
C {iopin.sym} -200 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vss}
C {pmos4.sym} 100 0 0 0 {name=M1 model=pmos_lvt nfin=18 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {18 fins: scaled with every load so that the bare LSB switch is one unit, and one stage stays near 32 ps at ss} 140 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 360 0 0 0 {name=M2 model=nmos_lvt nfin=18 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {18 fins: rise and fall match} 400 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 620 0 0 0 {name=M3 model=nmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 30 0 0 {name=l9 sig_type=std_logic lab=load0}
C {lab_pin.sym} 640 -30 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 0 0 0 {name=l11 sig_type=std_logic lab=c0}
C {lab_pin.sym} 640 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: the LSB load is this switch, its keeper and the wire, with no capacitor} 660 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 880 0 0 0 {name=M4 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=load0}
C {lab_pin.sym} 900 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l15 sig_type=std_logic lab=c0}
C {lab_pin.sym} 900 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 920 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 0 0 0 {name=M5 model=nmos_slvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 30 0 0 {name=l17 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1160 -30 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 0 0 0 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1160 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: switch scales with its load, SLVT passes most of the swing} 1180 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 0 0 0 {name=M6 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 30 0 0 {name=l21 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1420 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 1440 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 100 160 0 0 {name=M7 model=nmos_lvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 190 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l27 sig_type=std_logic lab=load1}
C {lab_pin.sym} 120 160 0 0 {name=l28 sig_type=std_logic lab=vss}
T {6 fins: 2 units with the switch, keeper and wire} 140 110 0 0 0.15 0.15 {}
C {nmos4.sym} 360 160 0 0 {name=M8 model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 190 0 0 {name=l29 sig_type=std_logic lab=load2}
C {lab_pin.sym} 380 130 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 160 0 0 {name=l31 sig_type=std_logic lab=c2}
C {lab_pin.sym} 380 160 0 0 {name=l32 sig_type=std_logic lab=vss}
T {3 fins: switch scales with its load, SLVT passes most of the swing} 400 110 0 0 0.15 0.15 {}
C {pmos4.sym} 620 160 0 0 {name=M9 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 190 0 0 {name=l33 sig_type=std_logic lab=load2}
C {lab_pin.sym} 640 130 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 160 0 0 {name=l35 sig_type=std_logic lab=c2}
C {lab_pin.sym} 640 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 660 110 0 0 0.15 0.15 {}
C {nmos4.sym} 880 160 0 0 {name=M10 model=nmos_lvt nfin=17 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 190 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 130 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l39 sig_type=std_logic lab=load2}
C {lab_pin.sym} 900 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {17 fins: 4 units with the switch, keeper and wire} 920 110 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 160 0 0 {name=M11 model=nmos_slvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 190 0 0 {name=l41 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1160 130 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 160 0 0 {name=l43 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1160 160 0 0 {name=l44 sig_type=std_logic lab=vss}
T {6 fins: switch scales with its load, SLVT passes most of the swing} 1180 110 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 160 0 0 {name=M12 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 190 0 0 {name=l45 sig_type=std_logic lab=load3}
C {lab_pin.sym} 1420 130 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 160 0 0 {name=l47 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1420 160 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 1440 110 0 0 0.15 0.15 {}
C {nmos4.sym} 100 320 0 0 {name=M13 model=nmos_lvt nfin=39 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 350 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 290 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 320 0 0 {name=l51 sig_type=std_logic lab=load3}
C {lab_pin.sym} 120 320 0 0 {name=l52 sig_type=std_logic lab=vss}
T {39 fins: 8 units with the switch, keeper and wire} 140 270 0 0 0.15 0.15 {}
C {nmos4.sym} 360 320 0 0 {name=M14 model=nmos_slvt nfin=12 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 350 0 0 {name=l53 sig_type=std_logic lab=load4}
C {lab_pin.sym} 380 290 0 0 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 320 0 0 {name=l55 sig_type=std_logic lab=c4}
C {lab_pin.sym} 380 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {12 fins: switch scales with its load, SLVT passes most of the swing} 400 270 0 0 0.15 0.15 {}
C {pmos4.sym} 620 320 0 0 {name=M15 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 350 0 0 {name=l57 sig_type=std_logic lab=load4}
C {lab_pin.sym} 640 290 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 320 0 0 {name=l59 sig_type=std_logic lab=c4}
C {lab_pin.sym} 640 320 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 660 270 0 0 0.15 0.15 {}
C {nmos4.sym} 880 320 0 0 {name=M16 model=nmos_lvt nfin=84 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 350 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 290 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l63 sig_type=std_logic lab=load4}
C {lab_pin.sym} 900 320 0 0 {name=l64 sig_type=std_logic lab=vss}
T {84 fins: 16 units with the switch, keeper and wire} 920 270 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 320 0 0 {name=M17 model=nmos_slvt nfin=24 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 350 0 0 {name=l65 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1160 290 0 0 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 320 0 0 {name=l67 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1160 320 0 0 {name=l68 sig_type=std_logic lab=vss}
T {24 fins: switch scales with its load, SLVT passes most of the swing} 1180 270 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 320 0 0 {name=M18 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 350 0 0 {name=l69 sig_type=std_logic lab=load5}
C {lab_pin.sym} 1420 290 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l71 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1420 320 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 1440 270 0 0 0.15 0.15 {}
C {nmos4.sym} 100 480 0 0 {name=M19 model=nmos_lvt nfin=170 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 510 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 450 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 480 0 0 {name=l75 sig_type=std_logic lab=load5}
C {lab_pin.sym} 120 480 0 0 {name=l76 sig_type=std_logic lab=vss}
T {170 fins: 32 units with the switch, keeper and wire} 140 430 0 0 0.15 0.15 {}
C {nmos4.sym} 360 480 0 0 {name=M20 model=nmos_slvt nfin=48 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 510 0 0 {name=l77 sig_type=std_logic lab=load6}
C {lab_pin.sym} 380 450 0 0 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 480 0 0 {name=l79 sig_type=std_logic lab=c6}
C {lab_pin.sym} 380 480 0 0 {name=l80 sig_type=std_logic lab=vss}
T {48 fins: switch scales with its load, SLVT passes most of the swing} 400 430 0 0 0.15 0.15 {}
C {pmos4.sym} 620 480 0 0 {name=M21 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 510 0 0 {name=l81 sig_type=std_logic lab=load6}
C {lab_pin.sym} 640 450 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 480 0 0 {name=l83 sig_type=std_logic lab=c6}
C {lab_pin.sym} 640 480 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: holds an unselected load at vdd} 660 430 0 0 0.15 0.15 {}
C {nmos4.sym} 880 480 0 0 {name=M22 model=nmos_lvt nfin=344 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 510 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 450 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l87 sig_type=std_logic lab=load6}
C {lab_pin.sym} 900 480 0 0 {name=l88 sig_type=std_logic lab=vss}
T {344 fins: 64 units with the switch, keeper and wire} 920 430 0 0 0.15 0.15 {}
C {capa.sym} 100 900 0 0 {name=Cw_out m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 870 0 0 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 100 930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 220 900 0 0 {name=Cw_load0 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 870 0 0 {name=l91 sig_type=std_logic lab=load0}
C {lab_pin.sym} 220 930 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 340 900 0 0 {name=Cw_load1 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 870 0 0 {name=l93 sig_type=std_logic lab=load1}
C {lab_pin.sym} 340 930 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 460 900 0 0 {name=Cw_load2 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 870 0 0 {name=l95 sig_type=std_logic lab=load2}
C {lab_pin.sym} 460 930 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 580 900 0 0 {name=Cw_load3 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 870 0 0 {name=l97 sig_type=std_logic lab=load3}
C {lab_pin.sym} 580 930 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 700 900 0 0 {name=Cw_load4 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 870 0 0 {name=l99 sig_type=std_logic lab=load4}
C {lab_pin.sym} 700 930 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 820 900 0 0 {name=Cw_load5 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 870 0 0 {name=l101 sig_type=std_logic lab=load5}
C {lab_pin.sym} 820 930 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 940 900 0 0 {name=Cw_load6 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 870 0 0 {name=l103 sig_type=std_logic lab=load6}
C {lab_pin.sym} 940 930 0 0 {name=l104 sig_type=std_logic lab=vss}
