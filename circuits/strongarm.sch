v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler} -200 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 40 0 0 {name=p3 lab=clk}
C {opin.sym} -200 60 0 0 {name=p4 lab=outp}
C {opin.sym} -200 80 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {nmos4.sym} 100 0 0 0 {name=M1 model=nmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {4 fins: tail, strobe to latched bit 23 to 31 ps at ss} 140 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 360 0 0 0 {name=M2 model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=fall_n}
C {lab_pin.sym} 380 30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3 fins: input pair, full-swing NRZ input} 400 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 620 0 0 0 {name=M3 model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=fall_p}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 0 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3 fins} 660 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 880 0 0 0 {name=M4 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=fall_n}
C {lab_pin.sym} 860 0 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 fins: cross-coupled pair} 920 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 0 0 0 {name=M5 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 30 0 0 {name=l18 sig_type=std_logic lab=fall_p}
C {lab_pin.sym} 1120 0 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins} 1180 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 0 0 0 {name=M6 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 30 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: regenerative load} 1440 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 100 160 0 0 {name=M7 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 190 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins} 140 110 0 0 0.15 0.15 {}
C {pmos4.sym} 360 160 0 0 {name=M8 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 190 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 130 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 160 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 160 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: precharge while clk is low} 400 110 0 0 0.15 0.15 {}
C {pmos4.sym} 620 160 0 0 {name=M9 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 190 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 130 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 160 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin} 660 110 0 0 0.15 0.15 {}
C {pmos4.sym} 880 160 0 0 {name=M10 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 190 0 0 {name=l37 sig_type=std_logic lab=fall_n}
C {lab_pin.sym} 900 130 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 160 0 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: precharges the input pair drains, so no memory of the last decision} 920 110 0 0 0.15 0.15 {}
C {pmos4.sym} 1140 160 0 0 {name=M11 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 190 0 0 {name=l41 sig_type=std_logic lab=fall_p}
C {lab_pin.sym} 1160 130 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 160 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1160 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin} 1180 110 0 0 0.15 0.15 {}
C {capa.sym} 100 420 0 0 {name=Cw_tail m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 390 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 450 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 220 420 0 0 {name=Cw_fall_n m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 390 0 0 {name=l47 sig_type=std_logic lab=fall_n}
C {lab_pin.sym} 220 450 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 340 420 0 0 {name=Cw_fall_p m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 390 0 0 {name=l49 sig_type=std_logic lab=fall_p}
C {lab_pin.sym} 340 450 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 460 420 0 0 {name=Cw_outn m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 390 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 450 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 580 420 0 0 {name=Cw_outp m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 390 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 450 0 0 {name=l54 sig_type=std_logic lab=vss}
