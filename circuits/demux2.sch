v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demultiplexer 1:2} -200 -140 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 20 0 0 {name=p2 lab=clk}
C {opin.sym} -200 40 0 0 {name=p3 lab=q0}
C {opin.sym} -200 60 0 0 {name=p4 lab=q1}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {pmos4.sym} 100 0 0 0 {name=M1 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 120 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: local clock complement} 140 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 360 0 0 0 {name=M2 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 fin} 400 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 620 0 0 0 {name=M3 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 600 0 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 640 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: open while clk is low, pass gate} 660 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 880 0 0 0 {name=M4 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 900 -30 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 860 0 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin} 920 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 1140 0 0 0 {name=M5 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 30 0 0 {name=l17 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 1160 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l19 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 1160 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: output inverter} 1180 -50 0 0 0.15 0.15 {}
C {nmos4.sym} 1400 0 0 0 {name=M6 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 1420 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1 fin} 1440 -50 0 0 0.15 0.15 {}
C {pmos4.sym} 100 160 0 0 {name=M7 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 190 0 0 {name=l25 sig_type=std_logic lab=rise_master_hold_p}
C {lab_pin.sym} 120 130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l27 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 120 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: feedback, on while holding} 140 110 0 0 0.15 0.15 {}
C {pmos4.sym} 360 160 0 0 {name=M8 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 190 0 0 {name=l29 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 380 130 0 0 {name=l30 sig_type=std_logic lab=rise_master_hold_p}
C {lab_pin.sym} 340 160 0 0 {name=l31 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 160 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1 fin} 400 110 0 0 0.15 0.15 {}
C {nmos4.sym} 620 160 0 0 {name=M9 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 130 0 0 {name=l33 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 640 190 0 0 {name=l34 sig_type=std_logic lab=rise_master_hold_n}
C {lab_pin.sym} 600 160 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 fin} 660 110 0 0 0.15 0.15 {}
C {nmos4.sym} 880 160 0 0 {name=M10 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 130 0 0 {name=l37 sig_type=std_logic lab=rise_master_hold_n}
C {lab_pin.sym} 900 190 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 160 0 0 {name=l39 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 900 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1 fin} 920 110 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 160 0 0 {name=M11 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 130 0 0 {name=l41 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 1160 190 0 0 {name=l42 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 1120 160 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1160 160 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: open while clk is high, pass gate} 1180 110 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 160 0 0 {name=M12 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 190 0 0 {name=l45 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 1420 130 0 0 {name=l46 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 1380 160 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 160 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin} 1440 110 0 0 0.15 0.15 {}
C {pmos4.sym} 100 320 0 0 {name=M13 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 350 0 0 {name=l49 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 120 290 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 320 0 0 {name=l51 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 120 320 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin: output inverter} 140 270 0 0 0.15 0.15 {}
C {nmos4.sym} 360 320 0 0 {name=M14 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 290 0 0 {name=l53 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 380 350 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=l55 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 380 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin} 400 270 0 0 0.15 0.15 {}
C {pmos4.sym} 620 320 0 0 {name=M15 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 350 0 0 {name=l57 sig_type=std_logic lab=rise_slave_hold_p}
C {lab_pin.sym} 640 290 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 320 0 0 {name=l59 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 640 320 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: feedback, on while holding} 660 270 0 0 0.15 0.15 {}
C {pmos4.sym} 880 320 0 0 {name=M16 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 350 0 0 {name=l61 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 900 290 0 0 {name=l62 sig_type=std_logic lab=rise_slave_hold_p}
C {lab_pin.sym} 860 320 0 0 {name=l63 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 320 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin} 920 270 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 320 0 0 {name=M17 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 290 0 0 {name=l65 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 1160 350 0 0 {name=l66 sig_type=std_logic lab=rise_slave_hold_n}
C {lab_pin.sym} 1120 320 0 0 {name=l67 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1160 320 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1 fin} 1180 270 0 0 0.15 0.15 {}
C {nmos4.sym} 1400 320 0 0 {name=M18 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 290 0 0 {name=l69 sig_type=std_logic lab=rise_slave_hold_n}
C {lab_pin.sym} 1420 350 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 320 0 0 {name=l71 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 1420 320 0 0 {name=l72 sig_type=std_logic lab=vss}
T {1 fin} 1440 270 0 0 0.15 0.15 {}
C {nmos4.sym} 100 480 0 0 {name=M19 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 450 0 0 {name=l73 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 120 510 0 0 {name=l74 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 80 480 0 0 {name=l75 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 120 480 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: retiming, open while clk is low, pass gate} 140 430 0 0 0.15 0.15 {}
C {pmos4.sym} 360 480 0 0 {name=M20 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 510 0 0 {name=l77 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 380 450 0 0 {name=l78 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 340 480 0 0 {name=l79 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 480 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin} 400 430 0 0 0.15 0.15 {}
C {pmos4.sym} 620 480 0 0 {name=M21 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 510 0 0 {name=l81 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 640 450 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 480 0 0 {name=l83 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 640 480 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: output inverter} 660 430 0 0 0.15 0.15 {}
C {nmos4.sym} 880 480 0 0 {name=M22 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 450 0 0 {name=l85 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 900 510 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l87 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 900 480 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin} 920 430 0 0 0.15 0.15 {}
C {pmos4.sym} 1140 480 0 0 {name=M23 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 510 0 0 {name=l89 sig_type=std_logic lab=rise_retime_hold_p}
C {lab_pin.sym} 1160 450 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 480 0 0 {name=l91 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 1160 480 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: feedback, on while holding} 1180 430 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 480 0 0 {name=M24 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 510 0 0 {name=l93 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 1420 450 0 0 {name=l94 sig_type=std_logic lab=rise_retime_hold_p}
C {lab_pin.sym} 1380 480 0 0 {name=l95 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 480 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin} 1440 430 0 0 0.15 0.15 {}
C {nmos4.sym} 100 640 0 0 {name=M25 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 610 0 0 {name=l97 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 120 670 0 0 {name=l98 sig_type=std_logic lab=rise_retime_hold_n}
C {lab_pin.sym} 80 640 0 0 {name=l99 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 640 0 0 {name=l100 sig_type=std_logic lab=vss}
T {1 fin} 140 590 0 0 0.15 0.15 {}
C {nmos4.sym} 360 640 0 0 {name=M26 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 610 0 0 {name=l101 sig_type=std_logic lab=rise_retime_hold_n}
C {lab_pin.sym} 380 670 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 640 0 0 {name=l103 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 380 640 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 fin} 400 590 0 0 0.15 0.15 {}
C {pmos4.sym} 620 640 0 0 {name=M27 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 670 0 0 {name=l105 sig_type=std_logic lab=q0}
C {lab_pin.sym} 640 610 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 640 0 0 {name=l107 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 640 640 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {1 fin: q0 output} 660 590 0 0 0.15 0.15 {}
C {nmos4.sym} 880 640 0 0 {name=M28 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 610 0 0 {name=l109 sig_type=std_logic lab=q0}
C {lab_pin.sym} 900 670 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 0 0 {name=l111 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 900 640 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1 fin} 920 590 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 640 0 0 {name=M29 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 610 0 0 {name=l113 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 1160 670 0 0 {name=l114 sig_type=std_logic lab=d}
C {lab_pin.sym} 1120 640 0 0 {name=l115 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1160 640 0 0 {name=l116 sig_type=std_logic lab=vss}
T {1 fin: open while clk is high, pass gate} 1180 590 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 640 0 0 {name=M30 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 670 0 0 {name=l117 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 1420 610 0 0 {name=l118 sig_type=std_logic lab=d}
C {lab_pin.sym} 1380 640 0 0 {name=l119 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 640 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {1 fin} 1440 590 0 0 0.15 0.15 {}
C {pmos4.sym} 100 800 0 0 {name=M31 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 830 0 0 {name=l121 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 120 770 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l123 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 120 800 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {1 fin: output inverter} 140 750 0 0 0.15 0.15 {}
C {nmos4.sym} 360 800 0 0 {name=M32 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 770 0 0 {name=l125 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 380 830 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l127 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 380 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {1 fin} 400 750 0 0 0.15 0.15 {}
C {pmos4.sym} 620 800 0 0 {name=M33 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 830 0 0 {name=l129 sig_type=std_logic lab=fall_master_hold_p}
C {lab_pin.sym} 640 770 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 800 0 0 {name=l131 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 640 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {1 fin: feedback, on while holding} 660 750 0 0 0.15 0.15 {}
C {pmos4.sym} 880 800 0 0 {name=M34 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 830 0 0 {name=l133 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 900 770 0 0 {name=l134 sig_type=std_logic lab=fall_master_hold_p}
C {lab_pin.sym} 860 800 0 0 {name=l135 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 800 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin} 920 750 0 0 0.15 0.15 {}
C {nmos4.sym} 1140 800 0 0 {name=M35 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 770 0 0 {name=l137 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 1160 830 0 0 {name=l138 sig_type=std_logic lab=fall_master_hold_n}
C {lab_pin.sym} 1120 800 0 0 {name=l139 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1160 800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {1 fin} 1180 750 0 0 0.15 0.15 {}
C {nmos4.sym} 1400 800 0 0 {name=M36 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 770 0 0 {name=l141 sig_type=std_logic lab=fall_master_hold_n}
C {lab_pin.sym} 1420 830 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l143 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 1420 800 0 0 {name=l144 sig_type=std_logic lab=vss}
T {1 fin} 1440 750 0 0 0.15 0.15 {}
C {nmos4.sym} 100 960 0 0 {name=M37 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 930 0 0 {name=l145 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 120 990 0 0 {name=l146 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 80 960 0 0 {name=l147 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 120 960 0 0 {name=l148 sig_type=std_logic lab=vss}
T {1 fin: open while clk is low, pass gate} 140 910 0 0 0.15 0.15 {}
C {pmos4.sym} 360 960 0 0 {name=M38 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 990 0 0 {name=l149 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 380 930 0 0 {name=l150 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 340 960 0 0 {name=l151 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 960 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin} 400 910 0 0 0.15 0.15 {}
C {pmos4.sym} 620 960 0 0 {name=M39 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 640 990 0 0 {name=l153 sig_type=std_logic lab=q1}
C {lab_pin.sym} 640 930 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 960 0 0 {name=l155 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 640 960 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {1 fin: output inverter} 660 910 0 0 0.15 0.15 {}
C {nmos4.sym} 880 960 0 0 {name=M40 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 900 930 0 0 {name=l157 sig_type=std_logic lab=q1}
C {lab_pin.sym} 900 990 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 960 0 0 {name=l159 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 900 960 0 0 {name=l160 sig_type=std_logic lab=vss}
T {1 fin} 920 910 0 0 0.15 0.15 {}
C {pmos4.sym} 1140 960 0 0 {name=M41 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1160 990 0 0 {name=l161 sig_type=std_logic lab=fall_slave_hold_p}
C {lab_pin.sym} 1160 930 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 960 0 0 {name=l163 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1160 960 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {1 fin: feedback, on while holding} 1180 910 0 0 0.15 0.15 {}
C {pmos4.sym} 1400 960 0 0 {name=M42 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1420 990 0 0 {name=l165 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 1420 930 0 0 {name=l166 sig_type=std_logic lab=fall_slave_hold_p}
C {lab_pin.sym} 1380 960 0 0 {name=l167 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 960 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {1 fin} 1440 910 0 0 0.15 0.15 {}
C {nmos4.sym} 100 1120 0 0 {name=M43 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 1090 0 0 {name=l169 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 120 1150 0 0 {name=l170 sig_type=std_logic lab=fall_slave_hold_n}
C {lab_pin.sym} 80 1120 0 0 {name=l171 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 1120 0 0 {name=l172 sig_type=std_logic lab=vss}
T {1 fin} 140 1070 0 0 0.15 0.15 {}
C {nmos4.sym} 360 1120 0 0 {name=M44 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 380 1090 0 0 {name=l173 sig_type=std_logic lab=fall_slave_hold_n}
C {lab_pin.sym} 380 1150 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1120 0 0 {name=l175 sig_type=std_logic lab=q1}
C {lab_pin.sym} 380 1120 0 0 {name=l176 sig_type=std_logic lab=vss}
T {1 fin} 400 1070 0 0 0.15 0.15 {}
C {capa.sym} 100 1380 0 0 {name=Cw_clkb m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1350 0 0 {name=l177 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 100 1410 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 220 1380 0 0 {name=Cw_rise_master_store m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 1350 0 0 {name=l179 sig_type=std_logic lab=rise_master_store}
C {lab_pin.sym} 220 1410 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 340 1380 0 0 {name=Cw_rise_master_out m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 1350 0 0 {name=l181 sig_type=std_logic lab=rise_master_out}
C {lab_pin.sym} 340 1410 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 460 1380 0 0 {name=Cw_rise_master_hold_p m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1350 0 0 {name=l183 sig_type=std_logic lab=rise_master_hold_p}
C {lab_pin.sym} 460 1410 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 580 1380 0 0 {name=Cw_rise_master_hold_n m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 1350 0 0 {name=l185 sig_type=std_logic lab=rise_master_hold_n}
C {lab_pin.sym} 580 1410 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 700 1380 0 0 {name=Cw_rise_slave_store m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1350 0 0 {name=l187 sig_type=std_logic lab=rise_slave_store}
C {lab_pin.sym} 700 1410 0 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 820 1380 0 0 {name=Cw_rise_slave_out m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 1350 0 0 {name=l189 sig_type=std_logic lab=rise_slave_out}
C {lab_pin.sym} 820 1410 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 940 1380 0 0 {name=Cw_rise_slave_hold_p m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 1350 0 0 {name=l191 sig_type=std_logic lab=rise_slave_hold_p}
C {lab_pin.sym} 940 1410 0 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1380 0 0 {name=Cw_rise_slave_hold_n m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1060 1350 0 0 {name=l193 sig_type=std_logic lab=rise_slave_hold_n}
C {lab_pin.sym} 1060 1410 0 0 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 1180 1380 0 0 {name=Cw_rise_retime_store m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1180 1350 0 0 {name=l195 sig_type=std_logic lab=rise_retime_store}
C {lab_pin.sym} 1180 1410 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 100 1500 0 0 {name=Cw_q0b m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1470 0 0 {name=l197 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 100 1530 0 0 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 220 1500 0 0 {name=Cw_rise_retime_hold_p m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 1470 0 0 {name=l199 sig_type=std_logic lab=rise_retime_hold_p}
C {lab_pin.sym} 220 1530 0 0 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 340 1500 0 0 {name=Cw_rise_retime_hold_n m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 1470 0 0 {name=l201 sig_type=std_logic lab=rise_retime_hold_n}
C {lab_pin.sym} 340 1530 0 0 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 460 1500 0 0 {name=Cw_q0 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1470 0 0 {name=l203 sig_type=std_logic lab=q0}
C {lab_pin.sym} 460 1530 0 0 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 580 1500 0 0 {name=Cw_fall_master_store m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 1470 0 0 {name=l205 sig_type=std_logic lab=fall_master_store}
C {lab_pin.sym} 580 1530 0 0 {name=l206 sig_type=std_logic lab=vss}
C {capa.sym} 700 1500 0 0 {name=Cw_fall_master_out m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1470 0 0 {name=l207 sig_type=std_logic lab=fall_master_out}
C {lab_pin.sym} 700 1530 0 0 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 820 1500 0 0 {name=Cw_fall_master_hold_p m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 1470 0 0 {name=l209 sig_type=std_logic lab=fall_master_hold_p}
C {lab_pin.sym} 820 1530 0 0 {name=l210 sig_type=std_logic lab=vss}
C {capa.sym} 940 1500 0 0 {name=Cw_fall_master_hold_n m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 1470 0 0 {name=l211 sig_type=std_logic lab=fall_master_hold_n}
C {lab_pin.sym} 940 1530 0 0 {name=l212 sig_type=std_logic lab=vss}
C {capa.sym} 1060 1500 0 0 {name=Cw_fall_slave_store m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1060 1470 0 0 {name=l213 sig_type=std_logic lab=fall_slave_store}
C {lab_pin.sym} 1060 1530 0 0 {name=l214 sig_type=std_logic lab=vss}
C {capa.sym} 1180 1500 0 0 {name=Cw_q1 m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1180 1470 0 0 {name=l215 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1180 1530 0 0 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} 100 1620 0 0 {name=Cw_fall_slave_hold_p m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1590 0 0 {name=l217 sig_type=std_logic lab=fall_slave_hold_p}
C {lab_pin.sym} 100 1650 0 0 {name=l218 sig_type=std_logic lab=vss}
C {capa.sym} 220 1620 0 0 {name=Cw_fall_slave_hold_n m=1 value="\{0.15f*c_scale*wire_scale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 220 1590 0 0 {name=l219 sig_type=std_logic lab=fall_slave_hold_n}
C {lab_pin.sym} 220 1650 0 0 {name=l220 sig_type=std_logic lab=vss}
