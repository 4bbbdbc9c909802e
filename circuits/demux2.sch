v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 demultiplexer} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=clk}
C {opin.sym} -120 -80 0 0 {name=p3 lab=q0}
C {opin.sym} -120 -50 0 0 {name=p4 lab=q1}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 10 0 0 {name=p6 lab=vss}
T {clock complement} -40 110 0 0 0.3 0.3 {}
C {pmos4.sym} 0 200 0 0 {name=MPC model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: local clock complement} -40 245 0 0 0.15 0.15 {}
C {nmos4.sym} 640 200 0 0 {name=MNC model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 170 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: matches the pull-up} 600 245 0 0 0.15 0.15 {}
T {rising-edge master, transparent while clk is low} -40 310 0 0 0.3 0.3 {}
T {No keepers. A store node holds its level as charge for at most 500 ps, at the 1 GHz level, and leakage moves it by less than 10 mV in that time at ss 100 C.} -40 340 0 0 0.2 0.2 {}
C {nmos4.sym} 0 430 0 0 {name=MNR1t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 400 0 1 {name=l9 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} -20 430 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 460 0 1 {name=l11 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 430 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: open while clk is low} -40 475 0 0 0.15 0.15 {}
C {pmos4.sym} 640 430 0 0 {name=MPR1t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 400 0 1 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 430 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 460 0 1 {name=l15 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 660 430 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 475 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 430 0 0 {name=MNR1i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 400 0 1 {name=l17 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 1260 430 0 0 {name=l18 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 1300 460 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 430 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 475 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 430 0 0 {name=MPR1i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 430 0 0 {name=l22 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 1940 460 0 1 {name=l23 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 1940 430 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 475 0 0 0.15 0.15 {}
T {rising-edge slave, transparent while clk is high} -40 540 0 0 0.3 0.3 {}
C {nmos4.sym} 0 630 0 0 {name=MNR2t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 600 0 1 {name=l25 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} -20 630 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 660 0 1 {name=l27 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 20 630 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: open while clk is high} -40 675 0 0 0.15 0.15 {}
C {pmos4.sym} 640 630 0 0 {name=MPR2t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 600 0 1 {name=l29 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 620 630 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 660 0 1 {name=l31 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 660 630 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 675 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 630 0 0 {name=MNR2i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 600 0 1 {name=l33 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 1260 630 0 0 {name=l34 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 1300 660 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 630 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 675 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 630 0 0 {name=MPR2i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 600 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 630 0 0 {name=l38 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 1940 660 0 1 {name=l39 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 1940 630 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 675 0 0 0.15 0.15 {}
T {q0 retiming latch, transparent while clk is low} -40 740 0 0 0.3 0.3 {}
C {nmos4.sym} 0 830 0 0 {name=MNR3t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 800 0 1 {name=l41 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} -20 830 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 860 0 1 {name=l43 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 20 830 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: open while clk is low} -40 875 0 0 0.15 0.15 {}
C {pmos4.sym} 640 830 0 0 {name=MPR3t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 800 0 1 {name=l45 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 620 830 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 860 0 1 {name=l47 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 660 830 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 875 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 830 0 0 {name=MNR3i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 800 0 1 {name=l49 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 1260 830 0 0 {name=l50 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 1300 860 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 830 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: drives the q0 inverter} 1240 875 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 830 0 0 {name=MPR3i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 800 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 830 0 0 {name=l54 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 1940 860 0 1 {name=l55 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 1940 830 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 875 0 0 0.15 0.15 {}
T {q0 output} -40 940 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1030 0 0 {name=MNO model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1000 0 1 {name=l57 sig_type=std_logic lab=q0}
C {lab_pin.sym} -20 1030 0 0 {name=l58 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 20 1060 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1030 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: drives the next level} -40 1075 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1030 0 0 {name=MPO model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1000 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l62 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 660 1060 0 1 {name=l63 sig_type=std_logic lab=q0}
C {lab_pin.sym} 660 1030 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 600 1075 0 0 0.15 0.15 {}
T {falling-edge master, transparent while clk is high} -40 1140 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1230 0 0 {name=MNF1t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1200 0 1 {name=l65 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} -20 1230 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1260 0 1 {name=l67 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 1230 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: open while clk is high} -40 1275 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1230 0 0 {name=MPF1t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1200 0 1 {name=l69 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 1230 0 0 {name=l70 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 1260 0 1 {name=l71 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 660 1230 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 1275 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1230 0 0 {name=MNF1i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1200 0 1 {name=l73 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 1260 1230 0 0 {name=l74 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 1300 1260 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1230 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: drives one pass gate} 1240 1275 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1230 0 0 {name=MPF1i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1200 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1230 0 0 {name=l78 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 1940 1260 0 1 {name=l79 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 1940 1230 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1275 0 0 0.15 0.15 {}
T {falling-edge slave, transparent while clk is low} -40 1340 0 0 0.3 0.3 {}
C {nmos4.sym} 0 1430 0 0 {name=MNF2t model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 1400 0 1 {name=l81 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} -20 1430 0 0 {name=l82 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1460 0 1 {name=l83 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 20 1430 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: open while clk is low} -40 1475 0 0 0.15 0.15 {}
C {pmos4.sym} 640 1430 0 0 {name=MPF2t model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 1400 0 1 {name=l85 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 620 1430 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 1460 0 1 {name=l87 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 660 1430 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: pairs the NMOS pass device} 600 1475 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 1430 0 0 {name=MNF2i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 1400 0 1 {name=l89 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1260 1430 0 0 {name=l90 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 1300 1460 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1430 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: drives the next level} 1240 1475 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 1430 0 0 {name=MPF2i model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 1400 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1430 0 0 {name=l94 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 1940 1460 0 1 {name=l95 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1940 1430 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: matches the pull-down} 1880 1475 0 0 0.15 0.15 {}
T {wire loads} -40 1540 0 0 0.3 0.3 {}
C {capa.sym} 0 1650 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 1620 0 0 {name=l97 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 1680 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 160 1650 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 1620 0 0 {name=l99 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 160 1680 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 320 1650 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 1620 0 0 {name=l101 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 320 1680 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 480 1650 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 1620 0 0 {name=l103 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 480 1680 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 640 1650 0 0 {name=CW5 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 640 1620 0 0 {name=l105 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 640 1680 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 800 1650 0 0 {name=CW6 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 800 1620 0 0 {name=l107 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 800 1680 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 960 1650 0 0 {name=CW7 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 960 1620 0 0 {name=l109 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 960 1680 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1650 0 0 {name=CW8 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1120 1620 0 0 {name=l111 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1120 1680 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1650 0 0 {name=CW9 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1280 1620 0 0 {name=l113 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 1280 1680 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1650 0 0 {name=CW10 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1440 1620 0 0 {name=l115 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 1440 1680 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1650 0 0 {name=CW11 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1620 0 0 {name=l117 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 1600 1680 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1650 0 0 {name=CW12 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1760 1620 0 0 {name=l119 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1760 1680 0 0 {name=l120 sig_type=std_logic lab=vss}
