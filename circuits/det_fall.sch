v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det fall} -600 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 140 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=thr0}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=thr1}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=thr2}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=thr3}
C {ipin.sym} -600 0 0 0 {name=p6 lab=thr4}
C {ipin.sym} -600 40 0 0 {name=p7 lab=thr5}
C {ipin.sym} 1560 960 0 0 {name=p8 lab=ibias}
C {opin.sym} 1560 300 0 0 {name=p9 lab=out}
C {iopin.sym} -600 160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p11 lab=vss}
T {k = 8 per device: 15/sqrt(8) = 5.3 mV each} -40 60 0 0 0.2 0.2 {}
C {capa.sym} -300 230 0 0 {name=C1 m=1 value="\{16f*c_scale\}"}
T {16f: many times the g node capacitance, so g keeps nearly all of the RX step} -285 220 0 0 0.15 0.15 {}
N -300 140 -300 200 {}
C {pmos4.sym} 0 200 0 0 {name=M1a model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1 fins each: IA near 10 uA at rest} 30 236 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {pmos4.sym} 100 200 0 0 {name=M1b model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {pmos4.sym} 200 200 0 0 {name=M1c model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {pmos4.sym} 300 200 0 0 {name=M1d model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 320 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {pmos4.sym} 400 200 0 0 {name=M1e model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 420 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {pmos4.sym} 500 200 0 0 {name=M1f model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 520 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {pmos4.sym} 600 200 0 0 {name=M1g model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 620 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {pmos4.sym} 700 200 0 0 {name=M1h model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 720 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
N -20 200 -20 280 {}
N 80 200 80 280 {}
N 180 200 180 280 {}
N 280 200 280 280 {}
N 380 200 380 280 {}
N 480 200 480 280 {}
N 580 200 580 280 {}
N 680 200 680 280 {}
N -20 280 80 280 {}
N 80 280 180 280 {}
N 180 280 280 280 {}
N 280 280 380 280 {}
N 380 280 480 280 {}
N 480 280 580 280 {}
N 580 280 680 280 {}
N 20 230 20 300 {}
N 120 230 120 300 {}
N 220 230 220 300 {}
N 320 230 320 300 {}
N 420 230 420 300 {}
N 520 230 520 300 {}
N 620 230 620 300 {}
N 720 230 720 300 {}
N 20 300 120 300 {}
N 120 300 220 300 {}
N 220 300 320 300 {}
N 320 300 420 300 {}
N 420 300 520 300 {}
N 520 300 620 300 {}
N 620 300 720 300 {}
N -300 260 -300 280 {}
N -300 280 -150 280 {}
N -150 280 -20 280 {}
C {capa.sym} -150 310 0 0 {name=Cw_g m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} -150 340 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 280 0 0 {name=l18 sig_type=std_logic lab=g}
C {nmos4.sym} 0 400 0 0 {name=M2a model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1 fin each, 8 of them: matched to the diode, so IA flows near code 7} 30 436 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {nmos4.sym} 100 400 0 0 {name=M2b model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 120 430 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l22 sig_type=std_logic lab=vss}
C {nmos4.sym} 200 400 0 0 {name=M2c model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {nmos4.sym} 300 400 0 0 {name=M2d model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 320 430 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=vss}
C {nmos4.sym} 400 400 0 0 {name=M2e model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 420 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {nmos4.sym} 500 400 0 0 {name=M2f model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 520 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l30 sig_type=std_logic lab=vss}
C {nmos4.sym} 600 400 0 0 {name=M2g model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 620 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {nmos4.sym} 700 400 0 0 {name=M2h model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 720 430 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l34 sig_type=std_logic lab=vss}
C {nmos4.sym} 800 400 0 0 {name=M2i model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 820 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {nmos4.sym} 900 400 0 0 {name=M2j model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 920 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l38 sig_type=std_logic lab=vss}
N -20 400 -20 480 {}
N 80 400 80 480 {}
N 180 400 180 480 {}
N 280 400 280 480 {}
N 380 400 380 480 {}
N 480 400 480 480 {}
N 580 400 580 480 {}
N 680 400 680 480 {}
N 780 400 780 480 {}
N 880 400 880 480 {}
N -20 480 80 480 {}
N 80 480 180 480 {}
N 180 480 280 480 {}
N 280 480 380 480 {}
N 380 480 480 480 {}
N 480 480 580 480 {}
N 580 480 680 480 {}
N 680 480 780 480 {}
N 780 480 880 480 {}
N 20 370 20 300 {}
N 120 370 120 300 {}
N 220 370 220 300 {}
N 320 370 320 300 {}
N 420 370 420 300 {}
N 520 370 520 300 {}
N 620 370 620 300 {}
N 720 370 720 300 {}
N 820 370 820 300 {}
N 920 370 920 300 {}
N 20 300 120 300 {}
N 120 300 220 300 {}
N 220 300 320 300 {}
N 320 300 420 300 {}
N 420 300 520 300 {}
N 520 300 620 300 {}
N 620 300 720 300 {}
N 720 300 820 300 {}
N 820 300 920 300 {}
N 920 300 1000 300 {}
C {capa.sym} 1000 330 0 0 {name=Cw_y m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1000 360 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l40 sig_type=std_logic lab=y}
C {nmos4.sym} 1160 400 0 0 {name=Mo0n model=nmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {4/1 fins: trips low, early on a small rise of y} 1190 436 0 0 0.15 0.15 {}
C {pmos4.sym} 1160 200 0 0 {name=Mo0p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {nmos4.sym} 1360 400 0 0 {name=Mo1n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1/4 fins: drives the latch reset input} 1390 436 0 0 0.15 0.15 {}
C {pmos4.sym} 1360 200 0 0 {name=Mo1p model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1180 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
N 1000 300 1120 300 {}
N 1140 200 1120 200 {}
N 1120 200 1120 300 {}
N 1120 300 1120 400 {}
N 1120 400 1140 400 {}
N 1180 230 1180 300 {}
N 1180 300 1180 370 {}
N 1180 300 1240 300 {}
N 1240 300 1320 300 {}
C {capa.sym} 1240 330 0 0 {name=Cw_o0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1240 360 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 300 0 0 {name=l50 sig_type=std_logic lab=o0}
N 1340 200 1320 200 {}
N 1320 200 1320 300 {}
N 1320 300 1320 400 {}
N 1320 400 1340 400 {}
N 1380 230 1380 300 {}
N 1380 300 1380 370 {}
N 1380 300 1440 300 {}
C {capa.sym} 1440 330 0 0 {name=Cw_out m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1440 360 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 300 0 0 {name=l52 sig_type=std_logic lab=out}
N 1440 300 1560 300 {}
C {nmos4.sym} 1760 900 0 0 {name=M3a model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {2 fins each: copies IA from the bias line} 1790 936 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 930 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l54 sig_type=std_logic lab=vss}
C {nmos4.sym} 1860 900 0 0 {name=M3b model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1880 930 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 900 0 0 {name=l56 sig_type=std_logic lab=vss}
C {nmos4.sym} 1960 900 0 0 {name=M3c model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1980 930 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 900 0 0 {name=l58 sig_type=std_logic lab=vss}
C {nmos4.sym} 2060 900 0 0 {name=M3d model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2080 930 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l60 sig_type=std_logic lab=vss}
N 1740 900 1740 960 {}
N 1840 900 1840 960 {}
N 1940 900 1940 960 {}
N 2040 900 2040 960 {}
N 1740 960 1840 960 {}
N 1840 960 1940 960 {}
N 1940 960 2040 960 {}
N 1780 870 1780 800 {}
N 1880 870 1880 800 {}
N 1980 870 1980 800 {}
N 2080 870 2080 800 {}
N 1780 800 1880 800 {}
N 1880 800 1980 800 {}
N 1980 800 2080 800 {}
N 1560 960 1740 960 {}
C {pmos4.sym} 1760 700 0 0 {name=M4a model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1 fins each: diode, M1 runs at its density} 1790 736 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 670 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {pmos4.sym} 1860 700 0 0 {name=M4b model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1880 670 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 700 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {pmos4.sym} 1960 700 0 0 {name=M4c model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1980 670 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {pmos4.sym} 2060 700 0 0 {name=M4d model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2080 670 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 700 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {pmos4.sym} 2160 700 0 0 {name=M4e model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2180 670 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 700 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {pmos4.sym} 2260 700 0 0 {name=M4f model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2280 670 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 700 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {pmos4.sym} 2360 700 0 0 {name=M4g model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2380 670 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 700 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {pmos4.sym} 2460 700 0 0 {name=M4h model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2480 670 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 700 0 0 {name=l76 sig_type=std_logic lab=vdd}
N 1740 700 1740 620 {}
N 1840 700 1840 620 {}
N 1940 700 1940 620 {}
N 2040 700 2040 620 {}
N 2140 700 2140 620 {}
N 2240 700 2240 620 {}
N 2340 700 2340 620 {}
N 2440 700 2440 620 {}
N 1740 620 1840 620 {}
N 1840 620 1940 620 {}
N 1940 620 2040 620 {}
N 2040 620 2140 620 {}
N 2140 620 2240 620 {}
N 2240 620 2340 620 {}
N 2340 620 2440 620 {}
N 1780 730 1780 800 {}
N 1880 730 1880 800 {}
N 1980 730 1980 800 {}
N 2080 730 2080 800 {}
N 2180 730 2180 800 {}
N 2280 730 2280 800 {}
N 2380 730 2380 800 {}
N 2480 730 2480 800 {}
N 1780 800 1880 800 {}
N 1880 800 1980 800 {}
N 1980 800 2080 800 {}
N 2080 800 2180 800 {}
N 2180 800 2280 800 {}
N 2280 800 2380 800 {}
N 2380 800 2480 800 {}
N 2440 620 2580 620 {}
N 2580 620 2580 800 {}
N 2480 800 2580 800 {}
C {capa.sym} 1660 830 0 0 {name=Cw_pb m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 1660 860 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 800 0 0 {name=l78 sig_type=std_logic lab=pb}
N 1660 800 1780 800 {}
C {res.sym} 1460 600 0 0 {name=R1 m=1 value="\{600k*r_scale\}"}
T {600k: g time constant over 20 tau} 1475 590 0 0 0.15 0.15 {}
N 1460 630 1460 800 {}
N 1460 800 1660 800 {}
N 1460 570 1460 500 {}
N 1460 500 -300 500 {}
N -300 500 -300 280 {}
C {nmos4.sym} 2880 900 0 0 {name=M6a model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1 fins each: carries IA, the reference for the load} 2910 936 0 0 0.15 0.15 {}
C {lab_pin.sym} 2900 930 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 900 0 0 {name=l80 sig_type=std_logic lab=vss}
C {nmos4.sym} 2980 900 0 0 {name=M6b model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3000 930 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 900 0 0 {name=l82 sig_type=std_logic lab=vss}
C {nmos4.sym} 3080 900 0 0 {name=M6c model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3100 930 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 900 0 0 {name=l84 sig_type=std_logic lab=vss}
C {nmos4.sym} 3180 900 0 0 {name=M6d model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3200 930 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 900 0 0 {name=l86 sig_type=std_logic lab=vss}
C {nmos4.sym} 3280 900 0 0 {name=M6e model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3300 930 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 900 0 0 {name=l88 sig_type=std_logic lab=vss}
C {nmos4.sym} 3380 900 0 0 {name=M6f model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3400 930 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 900 0 0 {name=l90 sig_type=std_logic lab=vss}
C {nmos4.sym} 3480 900 0 0 {name=M6g model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3500 930 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 900 0 0 {name=l92 sig_type=std_logic lab=vss}
C {nmos4.sym} 3580 900 0 0 {name=M6h model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3600 930 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 900 0 0 {name=l94 sig_type=std_logic lab=vss}
N 2860 900 2860 960 {}
N 2960 900 2960 960 {}
N 3060 900 3060 960 {}
N 3160 900 3160 960 {}
N 3260 900 3260 960 {}
N 3360 900 3360 960 {}
N 3460 900 3460 960 {}
N 3560 900 3560 960 {}
N 2860 960 2960 960 {}
N 2960 960 3060 960 {}
N 3060 960 3160 960 {}
N 3160 960 3260 960 {}
N 3260 960 3360 960 {}
N 3360 960 3460 960 {}
N 3460 960 3560 960 {}
N 2900 870 2900 800 {}
N 3000 870 3000 800 {}
N 3100 870 3100 800 {}
N 3200 870 3200 800 {}
N 3300 870 3300 800 {}
N 3400 870 3400 800 {}
N 3500 870 3500 800 {}
N 3600 870 3600 800 {}
N 2900 800 3000 800 {}
N 3000 800 3100 800 {}
N 3100 800 3200 800 {}
N 3200 800 3300 800 {}
N 3300 800 3400 800 {}
N 3400 800 3500 800 {}
N 3500 800 3600 800 {}
N 3600 800 3800 800 {}
N 3800 800 4000 800 {}
N 4000 800 4000 1200 {}
C {res.sym} 4000 1300 0 0 {name=Rs1 m=1 value="\{232*r_scale\}"}
T {232 ohm: about 1.8 mV a code on ng at tt} 4015 1290 0 0 0.15 0.15 {}
N 4000 1200 4000 1270 {}
N 4000 1330 4000 1400 {}
C {res.sym} 4000 1500 0 0 {name=Rs2 m=1 value="\{232*r_scale\}"}
N 4000 1400 4000 1470 {}
N 4000 1530 4000 1600 {}
C {res.sym} 4000 1700 0 0 {name=Rs3 m=1 value="\{232*r_scale\}"}
N 4000 1600 4000 1670 {}
N 4000 1730 4000 1800 {}
C {res.sym} 4000 1900 0 0 {name=Rs4 m=1 value="\{232*r_scale\}"}
N 4000 1800 4000 1870 {}
N 4000 1930 4000 2000 {}
C {res.sym} 4000 2100 0 0 {name=Rs5 m=1 value="\{232*r_scale\}"}
N 4000 2000 4000 2070 {}
N 4000 2130 4000 2200 {}
C {res.sym} 4000 2300 0 0 {name=Rs6 m=1 value="\{232*r_scale\}"}
N 4000 2200 4000 2270 {}
N 4000 2330 4000 2400 {}
C {res.sym} 4000 2500 0 0 {name=Rs7 m=1 value="\{232*r_scale\}"}
N 4000 2400 4000 2470 {}
N 4000 2530 4000 2600 {}
C {res.sym} 4000 2700 0 0 {name=Rs8 m=1 value="\{96*r_scale\}"}
T {96 ohm: closes the first coarse segment at 1720 ohm} 4015 2690 0 0 0.15 0.15 {}
N 4000 2600 4000 2670 {}
N 4000 2730 4000 2800 {}
C {res.sym} 4000 2900 0 0 {name=Rs9 m=1 value="\{1720*r_scale\}"}
T {1720 ohm: eight codes} 4015 2890 0 0 0.15 0.15 {}
N 4000 2800 4000 2870 {}
N 4000 2930 4000 3000 {}
C {res.sym} 4000 3100 0 0 {name=Rs10 m=1 value="\{1720*r_scale\}"}
N 4000 3000 4000 3070 {}
N 4000 3130 4000 3200 {}
C {res.sym} 4000 3300 0 0 {name=Rs11 m=1 value="\{1720*r_scale\}"}
N 4000 3200 4000 3270 {}
N 4000 3330 4000 3400 {}
C {res.sym} 4000 3500 0 0 {name=Rs12 m=1 value="\{1720*r_scale\}"}
N 4000 3400 4000 3470 {}
N 4000 3530 4000 3600 {}
C {res.sym} 4000 3700 0 0 {name=Rs13 m=1 value="\{1720*r_scale\}"}
N 4000 3600 4000 3670 {}
N 4000 3730 4000 3800 {}
C {res.sym} 4000 3900 0 0 {name=Rs14 m=1 value="\{1720*r_scale\}"}
N 4000 3800 4000 3870 {}
N 4000 3930 4000 4000 {}
C {capa.sym} 3800 830 0 0 {name=Cw_bottom m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3800 860 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 800 0 0 {name=l96 sig_type=std_logic lab=bottom}
N 4000 1200 4140 1200 {}
N 4000 1200 3860 1200 {}
N 4000 1400 3960 1400 {}
C {capa.sym} 3960 1430 0 0 {name=Cw_ftap1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 1460 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 1400 0 0 {name=l98 sig_type=std_logic lab=ftap1}
N 3960 1400 3860 1400 {}
N 4000 1600 3960 1600 {}
C {capa.sym} 3960 1630 0 0 {name=Cw_ftap2 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 1660 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 1600 0 0 {name=l100 sig_type=std_logic lab=ftap2}
N 3960 1600 3860 1600 {}
N 4000 1800 3960 1800 {}
C {capa.sym} 3960 1830 0 0 {name=Cw_ftap3 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 1860 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 1800 0 0 {name=l102 sig_type=std_logic lab=ftap3}
N 3960 1800 3860 1800 {}
N 4000 2000 3960 2000 {}
C {capa.sym} 3960 2030 0 0 {name=Cw_ftap4 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 2060 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 2000 0 0 {name=l104 sig_type=std_logic lab=ftap4}
N 3960 2000 3860 2000 {}
N 4000 2200 3960 2200 {}
C {capa.sym} 3960 2230 0 0 {name=Cw_ftap5 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 2260 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 2200 0 0 {name=l106 sig_type=std_logic lab=ftap5}
N 3960 2200 3860 2200 {}
N 4000 2400 3960 2400 {}
C {capa.sym} 3960 2430 0 0 {name=Cw_ftap6 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 2460 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 2400 0 0 {name=l108 sig_type=std_logic lab=ftap6}
N 3960 2400 3860 2400 {}
N 4000 2600 3960 2600 {}
C {capa.sym} 3960 2630 0 0 {name=Cw_ftap7 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3960 2660 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 2600 0 0 {name=l110 sig_type=std_logic lab=ftap7}
N 3960 2600 3860 2600 {}
N 4000 2800 4040 2800 {}
C {capa.sym} 4040 2830 0 0 {name=Cw_ctap1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 2860 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 2800 0 0 {name=l112 sig_type=std_logic lab=ctap1}
N 4040 2800 4140 2800 {}
N 4000 3000 4040 3000 {}
C {capa.sym} 4040 3030 0 0 {name=Cw_ctap2 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 3060 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 3000 0 0 {name=l114 sig_type=std_logic lab=ctap2}
N 4040 3000 4140 3000 {}
N 4000 3200 4040 3200 {}
C {capa.sym} 4040 3230 0 0 {name=Cw_ctap3 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 3260 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 3200 0 0 {name=l116 sig_type=std_logic lab=ctap3}
N 4040 3200 4140 3200 {}
N 4000 3400 4040 3400 {}
C {capa.sym} 4040 3430 0 0 {name=Cw_ctap4 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 3460 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 3400 0 0 {name=l118 sig_type=std_logic lab=ctap4}
N 4040 3400 4140 3400 {}
N 4000 3600 4040 3600 {}
C {capa.sym} 4040 3630 0 0 {name=Cw_ctap5 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 3660 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 3600 0 0 {name=l120 sig_type=std_logic lab=ctap5}
N 4040 3600 4140 3600 {}
N 4000 3800 4040 3800 {}
C {capa.sym} 4040 3830 0 0 {name=Cw_ctap6 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 3860 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 3800 0 0 {name=l122 sig_type=std_logic lab=ctap6}
N 4040 3800 4140 3800 {}
N 4000 4000 4040 4000 {}
C {capa.sym} 4040 4030 0 0 {name=Cw_ctap7 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4040 4060 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 4000 0 0 {name=l124 sig_type=std_logic lab=ctap7}
N 4040 4000 4140 4000 {}
C {pmos4.sym} 2800 4300 0 0 {name=M5a model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1 fins each: copies IA into the string and the NMOS diode} 2830 4336 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 4270 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 4300 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {pmos4.sym} 2900 4300 0 0 {name=M5b model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2920 4270 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 4300 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3000 4300 0 0 {name=M5c model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3020 4270 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 4300 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3100 4300 0 0 {name=M5d model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3120 4270 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 4300 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3200 4300 0 0 {name=M5e model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3220 4270 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 4300 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3300 4300 0 0 {name=M5f model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3320 4270 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 4300 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3400 4300 0 0 {name=M5g model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3420 4270 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 4300 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3500 4300 0 0 {name=M5h model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 3520 4270 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 4300 0 0 {name=l140 sig_type=std_logic lab=vdd}
N 2780 4300 2780 4220 {}
N 2880 4300 2880 4220 {}
N 2980 4300 2980 4220 {}
N 3080 4300 3080 4220 {}
N 3180 4300 3180 4220 {}
N 3280 4300 3280 4220 {}
N 3380 4300 3380 4220 {}
N 3480 4300 3480 4220 {}
N 2780 4220 2880 4220 {}
N 2880 4220 2980 4220 {}
N 2980 4220 3080 4220 {}
N 3080 4220 3180 4220 {}
N 3180 4220 3280 4220 {}
N 3280 4220 3380 4220 {}
N 3380 4220 3480 4220 {}
N 2820 4330 2820 4400 {}
N 2920 4330 2920 4400 {}
N 3020 4330 3020 4400 {}
N 3120 4330 3120 4400 {}
N 3220 4330 3220 4400 {}
N 3320 4330 3320 4400 {}
N 3420 4330 3420 4400 {}
N 3520 4330 3520 4400 {}
N 2820 4400 2920 4400 {}
N 2920 4400 3020 4400 {}
N 3020 4400 3120 4400 {}
N 3120 4400 3220 4400 {}
N 3220 4400 3320 4400 {}
N 3320 4400 3420 4400 {}
N 3420 4400 3520 4400 {}
C {lab_pin.sym} 2720 4220 0 1 {name=l141 sig_type=std_logic lab=pb}
N 2720 4220 2780 4220 {}
N 3520 4400 4000 4400 {}
N 4000 4400 4000 4000 {}
T {load gate: coarse tap c = code / 8} 4160 1140 0 0 0.2 0.2 {}
T {diode gate: fine tap 7 - code mod 8} 3300 1540 0 0 0.2 0.2 {}
C {pmos4.sym} 3720 2630 0 1 {name=Mfine0_0 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 2600 3700 2600 {}
T {bit 0, 1 fin: gate load only} 3700 2560 0 0 0.15 0.15 {}
C {lab_pin.sym} 3740 2630 0 1 {name=l142 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 3700 2630 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3720 2430 0 1 {name=Mfine0_1 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 2400 3700 2400 {}
C {lab_pin.sym} 3740 2430 0 1 {name=l144 sig_type=std_logic lab=t0}
C {lab_pin.sym} 3700 2430 0 0 {name=l145 sig_type=std_logic lab=vdd}
N 3700 2660 3660 2660 {}
N 3660 2660 3660 2560 {}
N 3660 2560 3660 2460 {}
N 3660 2460 3700 2460 {}
N 3660 2560 3620 2560 {}
C {capa.sym} 3620 2590 0 0 {name=Cw_fine1_0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3620 2620 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 2560 0 0 {name=l147 sig_type=std_logic lab=fine1_0}
N 3620 2560 3580 2560 {}
C {pmos4.sym} 3720 2230 0 1 {name=Mfine0_2 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 2200 3700 2200 {}
C {lab_pin.sym} 3740 2230 0 1 {name=l148 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 3700 2230 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3720 2030 0 1 {name=Mfine0_3 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 2000 3700 2000 {}
C {lab_pin.sym} 3740 2030 0 1 {name=l150 sig_type=std_logic lab=t0}
C {lab_pin.sym} 3700 2030 0 0 {name=l151 sig_type=std_logic lab=vdd}
N 3700 2260 3660 2260 {}
N 3660 2260 3660 2160 {}
N 3660 2160 3660 2060 {}
N 3660 2060 3700 2060 {}
N 3660 2160 3620 2160 {}
C {capa.sym} 3620 2190 0 0 {name=Cw_fine1_1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3620 2220 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 2160 0 0 {name=l153 sig_type=std_logic lab=fine1_1}
N 3620 2160 3580 2160 {}
C {pmos4.sym} 3720 1830 0 1 {name=Mfine0_4 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 1800 3700 1800 {}
C {lab_pin.sym} 3740 1830 0 1 {name=l154 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 3700 1830 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3720 1630 0 1 {name=Mfine0_5 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 1600 3700 1600 {}
C {lab_pin.sym} 3740 1630 0 1 {name=l156 sig_type=std_logic lab=t0}
C {lab_pin.sym} 3700 1630 0 0 {name=l157 sig_type=std_logic lab=vdd}
N 3700 1860 3660 1860 {}
N 3660 1860 3660 1760 {}
N 3660 1760 3660 1660 {}
N 3660 1660 3700 1660 {}
N 3660 1760 3620 1760 {}
C {capa.sym} 3620 1790 0 0 {name=Cw_fine1_2 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3620 1820 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1760 0 0 {name=l159 sig_type=std_logic lab=fine1_2}
N 3620 1760 3580 1760 {}
C {pmos4.sym} 3720 1430 0 1 {name=Mfine0_6 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 1400 3700 1400 {}
C {lab_pin.sym} 3740 1430 0 1 {name=l160 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 3700 1430 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3720 1230 0 1 {name=Mfine0_7 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3860 1200 3700 1200 {}
C {lab_pin.sym} 3740 1230 0 1 {name=l162 sig_type=std_logic lab=t0}
C {lab_pin.sym} 3700 1230 0 0 {name=l163 sig_type=std_logic lab=vdd}
N 3700 1460 3660 1460 {}
N 3660 1460 3660 1360 {}
N 3660 1360 3660 1260 {}
N 3660 1260 3700 1260 {}
N 3660 1360 3620 1360 {}
C {capa.sym} 3620 1390 0 0 {name=Cw_fine1_3 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3620 1420 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1360 0 0 {name=l165 sig_type=std_logic lab=fine1_3}
N 3620 1360 3580 1360 {}
C {pmos4.sym} 3440 2590 0 1 {name=Mfine1_0 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3580 2560 3420 2560 {}
T {bit 1, 1 fin: gate load only} 3420 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 3460 2590 0 1 {name=l166 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 3420 2590 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3440 2190 0 1 {name=Mfine1_1 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3580 2160 3420 2160 {}
C {lab_pin.sym} 3460 2190 0 1 {name=l168 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3420 2190 0 0 {name=l169 sig_type=std_logic lab=vdd}
N 3420 2620 3380 2620 {}
N 3380 2620 3380 2420 {}
N 3380 2420 3380 2220 {}
N 3380 2220 3420 2220 {}
N 3380 2420 3340 2420 {}
C {capa.sym} 3340 2450 0 0 {name=Cw_fine2_0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3340 2480 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 2420 0 0 {name=l171 sig_type=std_logic lab=fine2_0}
N 3340 2420 3300 2420 {}
C {pmos4.sym} 3440 1790 0 1 {name=Mfine1_2 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3580 1760 3420 1760 {}
C {lab_pin.sym} 3460 1790 0 1 {name=l172 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 3420 1790 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3440 1390 0 1 {name=Mfine1_3 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3580 1360 3420 1360 {}
C {lab_pin.sym} 3460 1390 0 1 {name=l174 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3420 1390 0 0 {name=l175 sig_type=std_logic lab=vdd}
N 3420 1820 3380 1820 {}
N 3380 1820 3380 1620 {}
N 3380 1620 3380 1420 {}
N 3380 1420 3420 1420 {}
N 3380 1620 3340 1620 {}
C {capa.sym} 3340 1650 0 0 {name=Cw_fine2_1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3340 1680 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 1620 0 0 {name=l177 sig_type=std_logic lab=fine2_1}
N 3340 1620 3300 1620 {}
C {pmos4.sym} 3160 2450 0 1 {name=Mfine2_0 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3300 2420 3140 2420 {}
T {bit 2, 1 fin: gate load only} 3140 2380 0 0 0.15 0.15 {}
C {lab_pin.sym} 3180 2450 0 1 {name=l178 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 3140 2450 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {pmos4.sym} 3160 1650 0 1 {name=Mfine2_1 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 3300 1620 3140 1620 {}
C {lab_pin.sym} 3180 1650 0 1 {name=l180 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3140 1650 0 0 {name=l181 sig_type=std_logic lab=vdd}
N 3140 2480 3100 2480 {}
N 3100 2480 3100 2080 {}
N 3100 2080 3100 1680 {}
N 3100 1680 3140 1680 {}
N 3100 2080 3040 2080 {}
C {capa.sym} 3040 2110 0 0 {name=Cw_dg m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 3040 2140 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 2080 0 0 {name=l183 sig_type=std_logic lab=dg}
N 3040 2080 2940 2080 {}
N 2940 2080 2940 960 {}
N 2940 960 2860 960 {}
C {pmos4.sym} 4280 1230 0 0 {name=Mcoarse0_0 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 1200 4300 1200 {}
T {bit 3, 1 fin: gate load only} 4260 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 4260 1230 0 0 {name=l184 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 4300 1230 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4280 2830 0 0 {name=Mcoarse0_1 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 2800 4300 2800 {}
C {lab_pin.sym} 4260 2830 0 0 {name=l186 sig_type=std_logic lab=t3}
C {lab_pin.sym} 4300 2830 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 4300 1260 4340 1260 {}
N 4340 1260 4340 2060 {}
N 4340 2060 4340 2860 {}
N 4340 2860 4300 2860 {}
N 4340 2060 4380 2060 {}
C {capa.sym} 4380 2090 0 0 {name=Cw_coarse1_0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4380 2120 0 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 2060 0 0 {name=l189 sig_type=std_logic lab=coarse1_0}
N 4380 2060 4420 2060 {}
C {pmos4.sym} 4280 3030 0 0 {name=Mcoarse0_2 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 3000 4300 3000 {}
C {lab_pin.sym} 4260 3030 0 0 {name=l190 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 4300 3030 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4280 3230 0 0 {name=Mcoarse0_3 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 3200 4300 3200 {}
C {lab_pin.sym} 4260 3230 0 0 {name=l192 sig_type=std_logic lab=t3}
C {lab_pin.sym} 4300 3230 0 1 {name=l193 sig_type=std_logic lab=vdd}
N 4300 3060 4340 3060 {}
N 4340 3060 4340 3160 {}
N 4340 3160 4340 3260 {}
N 4340 3260 4300 3260 {}
N 4340 3160 4380 3160 {}
C {capa.sym} 4380 3190 0 0 {name=Cw_coarse1_1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4380 3220 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 3160 0 0 {name=l195 sig_type=std_logic lab=coarse1_1}
N 4380 3160 4420 3160 {}
C {pmos4.sym} 4280 3430 0 0 {name=Mcoarse0_4 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 3400 4300 3400 {}
C {lab_pin.sym} 4260 3430 0 0 {name=l196 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 4300 3430 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4280 3630 0 0 {name=Mcoarse0_5 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 3600 4300 3600 {}
C {lab_pin.sym} 4260 3630 0 0 {name=l198 sig_type=std_logic lab=t3}
C {lab_pin.sym} 4300 3630 0 1 {name=l199 sig_type=std_logic lab=vdd}
N 4300 3460 4340 3460 {}
N 4340 3460 4340 3560 {}
N 4340 3560 4340 3660 {}
N 4340 3660 4300 3660 {}
N 4340 3560 4380 3560 {}
C {capa.sym} 4380 3590 0 0 {name=Cw_coarse1_2 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4380 3620 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 3560 0 0 {name=l201 sig_type=std_logic lab=coarse1_2}
N 4380 3560 4420 3560 {}
C {pmos4.sym} 4280 3830 0 0 {name=Mcoarse0_6 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 3800 4300 3800 {}
C {lab_pin.sym} 4260 3830 0 0 {name=l202 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 4300 3830 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4280 4030 0 0 {name=Mcoarse0_7 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4140 4000 4300 4000 {}
C {lab_pin.sym} 4260 4030 0 0 {name=l204 sig_type=std_logic lab=t3}
C {lab_pin.sym} 4300 4030 0 1 {name=l205 sig_type=std_logic lab=vdd}
N 4300 3860 4340 3860 {}
N 4340 3860 4340 3960 {}
N 4340 3960 4340 4060 {}
N 4340 4060 4300 4060 {}
N 4340 3960 4380 3960 {}
C {capa.sym} 4380 3990 0 0 {name=Cw_coarse1_3 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4380 4020 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 3960 0 0 {name=l207 sig_type=std_logic lab=coarse1_3}
N 4380 3960 4420 3960 {}
C {pmos4.sym} 4560 2090 0 0 {name=Mcoarse1_0 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4420 2060 4580 2060 {}
T {bit 4, 1 fin: gate load only} 4540 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 4540 2090 0 0 {name=l208 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 4580 2090 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4560 3190 0 0 {name=Mcoarse1_1 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4420 3160 4580 3160 {}
C {lab_pin.sym} 4540 3190 0 0 {name=l210 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4580 3190 0 1 {name=l211 sig_type=std_logic lab=vdd}
N 4580 2120 4620 2120 {}
N 4620 2120 4620 2670 {}
N 4620 2670 4620 3220 {}
N 4620 3220 4580 3220 {}
N 4620 2670 4660 2670 {}
C {capa.sym} 4660 2700 0 0 {name=Cw_coarse2_0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4660 2730 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 2670 0 0 {name=l213 sig_type=std_logic lab=coarse2_0}
N 4660 2670 4700 2670 {}
C {pmos4.sym} 4560 3590 0 0 {name=Mcoarse1_2 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4420 3560 4580 3560 {}
C {lab_pin.sym} 4540 3590 0 0 {name=l214 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 4580 3590 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4560 3990 0 0 {name=Mcoarse1_3 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4420 3960 4580 3960 {}
C {lab_pin.sym} 4540 3990 0 0 {name=l216 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4580 3990 0 1 {name=l217 sig_type=std_logic lab=vdd}
N 4580 3620 4620 3620 {}
N 4620 3620 4620 3820 {}
N 4620 3820 4620 4020 {}
N 4620 4020 4580 4020 {}
N 4620 3820 4660 3820 {}
C {capa.sym} 4660 3850 0 0 {name=Cw_coarse2_1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 4660 3880 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 3820 0 0 {name=l219 sig_type=std_logic lab=coarse2_1}
N 4660 3820 4700 3820 {}
C {pmos4.sym} 4840 2700 0 0 {name=Mcoarse2_0 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4700 2670 4860 2670 {}
T {bit 5, 1 fin: gate load only} 4820 2630 0 0 0.15 0.15 {}
C {lab_pin.sym} 4820 2700 0 0 {name=l220 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 4860 2700 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {pmos4.sym} 4840 3850 0 0 {name=Mcoarse2_1 model=pmos_slvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
N 4700 3820 4860 3820 {}
C {lab_pin.sym} 4820 3850 0 0 {name=l222 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4860 3850 0 1 {name=l223 sig_type=std_logic lab=vdd}
N 4860 2730 4900 2730 {}
N 4900 2730 4900 3305 {}
N 4900 3305 4900 3880 {}
N 4900 3880 4860 3880 {}
N 4900 3305 5000 3305 {}
C {capa.sym} 5000 3335 0 0 {name=Chold m=1 value="\{4f*c_scale\}"}
T {4f: holds ng against the kick from y} 5015 3325 0 0 0.15 0.15 {}
C {lab_pin.sym} 5000 3365 0 0 {name=l224 sig_type=std_logic lab=vss}
N 5000 3305 5100 3305 {}
C {capa.sym} 5100 3335 0 0 {name=Cw_ng m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 5100 3365 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5100 3305 0 0 {name=l226 sig_type=std_logic lab=ng}
N 5100 3305 5200 3305 {}
N 5200 3305 5200 480 {}
N 5200 480 880 480 {}
C {nmos4.sym} -600 980 0 0 {name=Mi0n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
T {1/1 fins: static code} -570 1016 0 0 0.15 0.15 {}
C {pmos4.sym} -600 900 0 0 {name=Mi0p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} -580 1010 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 980 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 870 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 900 0 0 {name=l230 sig_type=std_logic lab=vdd}
N -620 900 -640 900 {}
N -640 900 -640 940 {}
N -640 940 -640 980 {}
N -640 980 -620 980 {}
N -640 940 -660 940 {}
C {lab_pin.sym} -660 940 0 1 {name=l231 sig_type=std_logic lab=thr0}
N -580 930 -580 940 {}
N -580 940 -580 950 {}
N -580 940 -540 940 {}
C {lab_pin.sym} -540 940 0 0 {name=l232 sig_type=std_logic lab=t0}
N -540 940 -540 970 {}
C {capa.sym} -540 1000 0 0 {name=Cw_t0 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} -540 1030 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 970 0 0 {name=l234 sig_type=std_logic lab=t0}
C {nmos4.sym} -440 980 0 0 {name=Mi1n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {pmos4.sym} -440 900 0 0 {name=Mi1p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} -420 1010 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 980 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 870 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 900 0 0 {name=l238 sig_type=std_logic lab=vdd}
N -460 900 -480 900 {}
N -480 900 -480 940 {}
N -480 940 -480 980 {}
N -480 980 -460 980 {}
N -480 940 -500 940 {}
C {lab_pin.sym} -500 940 0 1 {name=l239 sig_type=std_logic lab=thr1}
N -420 930 -420 940 {}
N -420 940 -420 950 {}
N -420 940 -380 940 {}
C {lab_pin.sym} -380 940 0 0 {name=l240 sig_type=std_logic lab=t1}
N -380 940 -380 970 {}
C {capa.sym} -380 1000 0 0 {name=Cw_t1 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} -380 1030 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 970 0 0 {name=l242 sig_type=std_logic lab=t1}
C {nmos4.sym} -280 980 0 0 {name=Mi2n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {pmos4.sym} -280 900 0 0 {name=Mi2p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} -260 1010 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 980 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 870 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 900 0 0 {name=l246 sig_type=std_logic lab=vdd}
N -300 900 -320 900 {}
N -320 900 -320 940 {}
N -320 940 -320 980 {}
N -320 980 -300 980 {}
N -320 940 -340 940 {}
C {lab_pin.sym} -340 940 0 1 {name=l247 sig_type=std_logic lab=thr2}
N -260 930 -260 940 {}
N -260 940 -260 950 {}
N -260 940 -220 940 {}
C {lab_pin.sym} -220 940 0 0 {name=l248 sig_type=std_logic lab=t2}
N -220 940 -220 970 {}
C {capa.sym} -220 1000 0 0 {name=Cw_t2 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} -220 1030 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 970 0 0 {name=l250 sig_type=std_logic lab=t2}
C {nmos4.sym} -120 980 0 0 {name=Mi3n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {pmos4.sym} -120 900 0 0 {name=Mi3p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} -100 1010 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 980 0 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 870 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 900 0 0 {name=l254 sig_type=std_logic lab=vdd}
N -140 900 -160 900 {}
N -160 900 -160 940 {}
N -160 940 -160 980 {}
N -160 980 -140 980 {}
N -160 940 -180 940 {}
C {lab_pin.sym} -180 940 0 1 {name=l255 sig_type=std_logic lab=thr3}
N -100 930 -100 940 {}
N -100 940 -100 950 {}
N -100 940 -60 940 {}
C {lab_pin.sym} -60 940 0 0 {name=l256 sig_type=std_logic lab=t3}
N -60 940 -60 970 {}
C {capa.sym} -60 1000 0 0 {name=Cw_t3 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} -60 1030 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 970 0 0 {name=l258 sig_type=std_logic lab=t3}
C {nmos4.sym} 40 980 0 0 {name=Mi4n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {pmos4.sym} 40 900 0 0 {name=Mi4p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 60 1010 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 980 0 0 {name=l260 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 870 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 900 0 0 {name=l262 sig_type=std_logic lab=vdd}
N 20 900 0 900 {}
N 0 900 0 940 {}
N 0 940 0 980 {}
N 0 980 20 980 {}
N 0 940 -20 940 {}
C {lab_pin.sym} -20 940 0 1 {name=l263 sig_type=std_logic lab=thr4}
N 60 930 60 940 {}
N 60 940 60 950 {}
N 60 940 100 940 {}
C {lab_pin.sym} 100 940 0 0 {name=l264 sig_type=std_logic lab=t4}
N 100 940 100 970 {}
C {capa.sym} 100 1000 0 0 {name=Cw_t4 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 100 1030 0 0 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 970 0 0 {name=l266 sig_type=std_logic lab=t4}
C {nmos4.sym} 200 980 0 0 {name=Mi5n model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {pmos4.sym} 200 900 0 0 {name=Mi5p model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 220 1010 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=l268 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l270 sig_type=std_logic lab=vdd}
N 180 900 160 900 {}
N 160 900 160 940 {}
N 160 940 160 980 {}
N 160 980 180 980 {}
N 160 940 140 940 {}
C {lab_pin.sym} 140 940 0 1 {name=l271 sig_type=std_logic lab=thr5}
N 220 930 220 940 {}
N 220 940 220 950 {}
N 220 940 260 940 {}
C {lab_pin.sym} 260 940 0 0 {name=l272 sig_type=std_logic lab=t5}
N 260 940 260 970 {}
C {capa.sym} 260 1000 0 0 {name=Cw_t5 m=1 value="\{0.15f*c_scale*wire_scale_det\}"}
C {lab_pin.sym} 260 1030 0 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 970 0 0 {name=l274 sig_type=std_logic lab=t5}
T {code complements} -620 850 0 0 0.2 0.2 {}
T {trim string and tap tree} 3940 1080 0 0 0.2 0.2 {}
