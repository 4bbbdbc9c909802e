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
T {complement and reset} -40 110 0 0 0.3 0.3 {}
T {Reset pulls qb low, so the master output is high and the slave drives q low. MNR pulls q low as well, because the clock of a second divider stands still while the first is in reset. q stays low when reset is released in either clock phase. qb is low with q during reset.} -40 140 0 0 0.2 0.2 {}
C {pmos4.sym} 0 230 0 0 {name=MPN1a model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 230 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 20 230 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 fins: two in series drive qb} -40 275 0 0 0.15 0.15 {}
C {pmos4.sym} 640 230 0 0 {name=MPN1b model=pmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 200 0 1 {name=l5 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 620 230 0 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 260 0 1 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 230 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {4 fins: two in series drive qb} 600 275 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 230 0 0 {name=MNN1a model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 200 0 1 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 230 0 0 {name=l10 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: qb falls as fast as it rises} 1240 275 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 230 0 0 {name=MNN1b model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 200 0 1 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1900 230 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1940 260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: reset holds qb low} 1880 275 0 0 0.15 0.15 {}
T {master, clocked inverter open while clk is low} -40 340 0 0 0.3 0.3 {}
C {pmos4.sym} 0 430 0 0 {name=MPM1 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 400 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 430 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 460 0 1 {name=l19 sig_type=std_logic lab=mp}
C {lab_pin.sym} 20 430 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: has the whole clk-low phase to settle} -40 475 0 0 0.15 0.15 {}
C {pmos4.sym} 640 430 0 0 {name=MPM2 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 400 0 1 {name=l21 sig_type=std_logic lab=mp}
C {lab_pin.sym} 620 430 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 460 0 1 {name=l23 sig_type=std_logic lab=m}
C {lab_pin.sym} 660 430 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {1 fin: clock device next to m} 600 475 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 430 0 0 {name=MNM2 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 400 0 1 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 1260 430 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1300 460 0 1 {name=l27 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1300 430 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: clock device next to m} 1240 475 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 430 0 0 {name=MNM1 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 400 0 1 {name=l29 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1900 430 0 0 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1940 460 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 430 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: matches the pull-up} 1880 475 0 0 0.15 0.15 {}
T {slave, clocked inverter open while clk is high} -40 540 0 0 0.3 0.3 {}
T {The clock devices sit next to the outputs, so a change of the data input while the stage is shut moves only the inner node. q floats while clk is low and holds its charge for the 250 ps half period of the slower divider.} -40 570 0 0 0.2 0.2 {}
C {pmos4.sym} 0 660 0 0 {name=MPS1 model=pmos_lvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l34 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 690 0 1 {name=l35 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 660 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {5 fins: two in series drive q} -40 705 0 0 0.15 0.15 {}
C {pmos4.sym} 640 660 0 0 {name=MPS2 model=pmos_lvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 630 0 1 {name=l37 sig_type=std_logic lab=sp}
C {lab_pin.sym} 620 660 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 690 0 1 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 660 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {5 fins: clock device next to q} 600 705 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 660 0 0 {name=MNS2 model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 630 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 660 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 690 0 1 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1300 660 0 1 {name=l44 sig_type=std_logic lab=vss}
T {3 fins: clock device next to q} 1240 705 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 660 0 0 {name=MNS1 model=nmos_lvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 630 0 1 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1900 660 0 0 {name=l46 sig_type=std_logic lab=m}
C {lab_pin.sym} 1940 690 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 660 0 1 {name=l48 sig_type=std_logic lab=vss}
T {3 fins: q falls as fast as it rises, within 1 ps at tt} 1880 705 0 0 0.15 0.15 {}
C {nmos4.sym} 0 860 0 0 {name=MNR model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 860 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 890 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: holds q low in reset} -40 905 0 0 0.15 0.15 {}
T {wire loads} -40 970 0 0 0.3 0.3 {}
C {capa.sym} 0 1080 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 1050 0 0 {name=l53 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 0 1110 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 160 1080 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 1050 0 0 {name=l55 sig_type=std_logic lab=qb}
C {lab_pin.sym} 160 1110 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 320 1080 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 1050 0 0 {name=l57 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 1110 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 480 1080 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 1050 0 0 {name=l59 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 1110 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 640 1080 0 0 {name=CW5 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 640 1050 0 0 {name=l61 sig_type=std_logic lab=mn}
C {lab_pin.sym} 640 1110 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 800 1080 0 0 {name=CW6 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 800 1050 0 0 {name=l63 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 1110 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 960 1080 0 0 {name=CW7 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 960 1050 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 1110 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1080 0 0 {name=CW8 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 1120 1050 0 0 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 1110 0 0 {name=l68 sig_type=std_logic lab=vss}
