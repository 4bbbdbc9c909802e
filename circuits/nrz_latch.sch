v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nrz latch} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=set}
C {ipin.sym} -400 40 0 0 {name=p2 lab=reset}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clr}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {opin.sym} -400 160 0 0 {name=p5 lab=qb}
C {opin.sym} -400 200 0 0 {name=p6 lab=overlap}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {nmos4.sym} 200 0 0 0 {name=Msn model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=setb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=set}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {3/3 fins: set complement for M1} 230 40 0 0 0.15 0.15 {}
C {pmos4.sym} 460 0 0 0 {name=Msp model=pmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=setb}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=set}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {nmos4.sym} 720 0 0 0 {name=Mrn model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3/3 fins: reset complement for M3} 750 40 0 0 0.15 0.15 {}
C {pmos4.sym} 980 0 0 0 {name=Mrp model=pmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {pmos4.sym} 1240 0 0 0 {name=M1 model=pmos_lvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1260 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {6 fins: set pulls q up after one inverter} 1270 40 0 0 0.15 0.15 {}
C {nmos4.sym} 1500 0 0 0 {name=M2 model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3 fins: reset pulls q down directly, sized to match M1} 1530 40 0 0 0.15 0.15 {}
C {pmos4.sym} 200 200 0 0 {name=M3 model=pmos_lvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 220 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {6 fins: mirror of M1 for qb} 230 240 0 0 0.15 0.15 {}
C {nmos4.sym} 460 200 0 0 {name=M4 model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 170 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 200 0 0 {name=l30 sig_type=std_logic lab=set}
C {lab_pin.sym} 480 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {3 fins: mirror of M2 for qb} 490 240 0 0 0.15 0.15 {}
C {nmos4.sym} 720 200 0 0 {name=Mkqn model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 170 0 0 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 200 0 0 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1/1 fins: weak keeper, loses to M1 to M4} 750 240 0 0 0.15 0.15 {}
C {pmos4.sym} 980 200 0 0 {name=Mkqp model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 230 0 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 960 200 0 0 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {nmos4.sym} 1240 200 0 0 {name=Mkqbn model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 170 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 200 0 0 {name=l42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1/1 fins: weak keeper} 1270 240 0 0 0.15 0.15 {}
C {pmos4.sym} 1500 200 0 0 {name=Mkqbp model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {pmos4.sym} 200 400 0 0 {name=Mo1 model=pmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=fs}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=setb}
C {lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {4 slvt fins: gated by setb, whose edge the 3-fin inverter sharpens, so set carries no flag load} 230 440 0 0 0.15 0.15 {}
C {pmos4.sym} 460 400 0 0 {name=Mo2 model=pmos_slvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 430 0 0 {name=l53 sig_type=std_logic lab=fb}
C {lab_pin.sym} 440 400 0 0 {name=l54 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 480 370 0 0 {name=l55 sig_type=std_logic lab=fs}
C {lab_pin.sym} 480 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {4 slvt fins: stack with Mo1 lifts fb past the Mk2 trip in a 10 ps overlap at ss} 490 440 0 0 0.15 0.15 {}
C {nmos4.sym} 720 400 0 0 {name=Mo3 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 370 0 0 {name=l57 sig_type=std_logic lab=fb}
C {lab_pin.sym} 700 400 0 0 {name=l58 sig_type=std_logic lab=clr}
C {lab_pin.sym} 740 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: clr clears the flag within its 2 ns} 750 440 0 0 0.15 0.15 {}
C {nmos4.sym} 980 400 0 0 {name=Mk1n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1000 370 0 0 {name=l61 sig_type=std_logic lab=fb}
C {lab_pin.sym} 960 400 0 0 {name=l62 sig_type=std_logic lab=f}
C {lab_pin.sym} 1000 430 0 0 {name=l63 sig_type=std_logic lab=fk}
C {lab_pin.sym} 1000 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1 fin, stacked on Mk1m: weak hold of fb low, loses to Mo1 and Mo2} 1010 440 0 0 0.15 0.15 {}
C {pmos4.sym} 1240 400 0 0 {name=Mk1p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1260 430 0 0 {name=l65 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 400 0 0 {name=l66 sig_type=std_logic lab=f}
C {lab_pin.sym} 1260 370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {nmos4.sym} 1500 400 0 0 {name=Mk2n model=nmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 370 0 0 {name=l69 sig_type=std_logic lab=f}
C {lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1520 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {4/1 fins: low trip, so a short lift of fb sets the flag} 1530 440 0 0 0.15 0.15 {}
C {pmos4.sym} 200 600 0 0 {name=Mk2p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=f}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 570 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {nmos4.sym} 460 600 0 0 {name=Movn model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 480 570 0 0 {name=l77 sig_type=std_logic lab=overlap}
C {lab_pin.sym} 440 600 0 0 {name=l78 sig_type=std_logic lab=f}
C {lab_pin.sym} 480 630 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {1/1 fins: flag output, high after an overlap} 490 640 0 0 0.15 0.15 {}
C {pmos4.sym} 720 600 0 0 {name=Movp model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 740 630 0 0 {name=l81 sig_type=std_logic lab=overlap}
C {lab_pin.sym} 700 600 0 0 {name=l82 sig_type=std_logic lab=f}
C {lab_pin.sym} 740 570 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {capa.sym} 980 600 0 0 {name=Cw_setb m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 980 570 0 0 {name=l85 sig_type=std_logic lab=setb}
C {lab_pin.sym} 980 630 0 0 {name=l86 sig_type=std_logic lab=vss}
T {estimated wire load} 1010 640 0 0 0.15 0.15 {}
C {capa.sym} 1240 600 0 0 {name=Cw_resetb m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1240 570 0 0 {name=l87 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1240 630 0 0 {name=l88 sig_type=std_logic lab=vss}
T {estimated wire load} 1270 640 0 0 0.15 0.15 {}
C {capa.sym} 1500 600 0 0 {name=Cw_q m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1500 570 0 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 1500 630 0 0 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 1530 640 0 0 0.15 0.15 {}
C {capa.sym} 200 800 0 0 {name=Cw_qb m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 200 770 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 200 830 0 0 {name=l92 sig_type=std_logic lab=vss}
T {estimated wire load} 230 840 0 0 0.15 0.15 {}
C {capa.sym} 460 800 0 0 {name=Cw_f m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 460 770 0 0 {name=l93 sig_type=std_logic lab=f}
C {lab_pin.sym} 460 830 0 0 {name=l94 sig_type=std_logic lab=vss}
T {estimated wire load} 490 840 0 0 0.15 0.15 {}
C {capa.sym} 720 800 0 0 {name=Cw_fb m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 720 770 0 0 {name=l95 sig_type=std_logic lab=fb}
C {lab_pin.sym} 720 830 0 0 {name=l96 sig_type=std_logic lab=vss}
T {estimated wire load} 750 840 0 0 0.15 0.15 {}
C {capa.sym} 980 800 0 0 {name=Cw_fs m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 980 770 0 0 {name=l97 sig_type=std_logic lab=fs}
C {lab_pin.sym} 980 830 0 0 {name=l98 sig_type=std_logic lab=vss}
T {estimated wire load} 1010 840 0 0 0.15 0.15 {}
C {capa.sym} 1240 800 0 0 {name=Cw_overlap m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1240 770 0 0 {name=l99 sig_type=std_logic lab=overlap}
C {lab_pin.sym} 1240 830 0 0 {name=l100 sig_type=std_logic lab=vss}
T {estimated wire load} 1270 840 0 0 0.15 0.15 {}
C {nmos4.sym} 1500 800 0 0 {name=Mk1m model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1520 770 0 0 {name=l101 sig_type=std_logic lab=fk}
C {lab_pin.sym} 1480 800 0 0 {name=l102 sig_type=std_logic lab=f}
C {lab_pin.sym} 1520 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 fin: lower half of the weak fb hold} 1530 840 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=Cw_fk m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 200 970 0 0 {name=l105 sig_type=std_logic lab=fk}
C {lab_pin.sym} 200 1030 0 0 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire load} 230 1040 0 0 0.15 0.15 {}
