v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retiming latch} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=clk}
C {opin.sym} -120 -80 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
T {clock complement} -40 110 0 0 0.3 0.3 {}
C {pmos4.sym} 0 200 0 0 {name=MPC model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: drives one pass gate} -40 245 0 0 0.15 0.15 {}
C {nmos4.sym} 640 200 0 0 {name=MNC model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 170 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: matches the pull-up} 600 245 0 0 0.15 0.15 {}
T {latch, transparent while clk is low} -40 310 0 0 0.3 0.3 {}
T {No keeper. The store node holds its level as charge through the 125 ps clk-high phase, and leakage moves it by less than 10 mV in 500 ps at ss 100 C.} -40 340 0 0 0.2 0.2 {}
C {nmos4.sym} 0 430 0 0 {name=MNT model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 400 0 1 {name=l9 sig_type=std_logic lab=store}
C {lab_pin.sym} -20 430 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 460 0 1 {name=l11 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 430 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: passes d while clk is low} -40 475 0 0 0.15 0.15 {}
C {pmos4.sym} 640 430 0 0 {name=MPT model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 400 0 1 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 430 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 460 0 1 {name=l15 sig_type=std_logic lab=store}
C {lab_pin.sym} 660 430 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 475 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 430 0 0 {name=MNI model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 400 0 1 {name=l17 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 430 0 0 {name=l18 sig_type=std_logic lab=store}
C {lab_pin.sym} 1300 460 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 430 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: reads the held charge} 1240 475 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 430 0 0 {name=MPI model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 430 0 0 {name=l22 sig_type=std_logic lab=store}
C {lab_pin.sym} 1940 460 0 1 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1940 430 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 475 0 0 0.15 0.15 {}
T {output} -40 540 0 0 0.3 0.3 {}
C {nmos4.sym} 0 630 0 0 {name=MNO model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 600 0 1 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 630 0 0 {name=l26 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 660 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: drives the first demux level} -40 675 0 0 0.15 0.15 {}
C {pmos4.sym} 640 630 0 0 {name=MPO model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 600 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 660 0 1 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 630 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: matches the pull-down} 600 675 0 0 0.15 0.15 {}
T {wire loads} -40 740 0 0 0.3 0.3 {}
C {capa.sym} 0 850 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 820 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 880 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 160 850 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 820 0 0 {name=l35 sig_type=std_logic lab=store}
C {lab_pin.sym} 160 880 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 320 850 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 820 0 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 880 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 480 850 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 820 0 0 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 880 0 0 {name=l40 sig_type=std_logic lab=vss}
