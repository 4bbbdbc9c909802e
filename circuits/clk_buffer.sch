v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=in}
C {opin.sym} -120 -110 0 0 {name=p2 lab=out}
C {opin.sym} -120 -80 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
T {true phase} -40 110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 200 0 0 {name=MN1 model=nmos_lvt nfin=4 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {4 fins: light load on the clock source} -40 245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 200 0 0 {name=MP1 model=pmos_lvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 230 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5 fins: PMOS weaker per fin} 600 245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 200 0 0 {name=MN2 model=nmos_lvt nfin=12 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 170 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 200 0 0 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {12 fins: 20-80 % edges near 8 ps at ss into two serializers and a divider} 1240 245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 200 0 0 {name=MP2 model=pmos_lvt nfin=14 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 230 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 200 0 0 {name=l14 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1940 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {14 fins: keeps the duty error under 0.2 ps} 1880 245 0 0 0.15 0.15 {}
T {complement phase, a pass gate in place of the first inverter} -40 310 0 0 0.3 0.3 {}
C {nmos4.sym} 0 400 0 0 {name=MN3 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=y1}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: always on, stands in for an inverter delay} -40 445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 400 0 0 {name=MP3 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 430 0 1 {name=l21 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 400 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 370 0 1 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: always on, pairs the NMOS} 600 445 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 400 0 0 {name=MN4 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 370 0 1 {name=l25 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1260 400 0 0 {name=l26 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1300 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: light complement load} 1240 445 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 400 0 0 {name=MP4 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 430 0 1 {name=l29 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1900 400 0 0 {name=l30 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1940 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: matches the pull-down} 1880 445 0 0 0.15 0.15 {}
T {cross-coupled pair} -40 510 0 0 0.3 0.3 {}
C {nmos4.sym} 0 600 0 0 {name=MN5 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=outb}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: holds out and outb within 1.5 ps} -40 645 0 0 0.15 0.15 {}
C {pmos4.sym} 640 600 0 0 {name=MP5 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 630 0 1 {name=l37 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 600 0 0 {name=l38 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2 fins: matches the pull-down} 600 645 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 600 0 0 {name=MN6 model=nmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 570 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 600 0 0 {name=l42 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1300 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: holds out and outb within 1.5 ps} 1240 645 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 600 0 0 {name=MP6 model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 630 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 600 0 0 {name=l46 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1940 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins: matches the pull-down} 1880 645 0 0 0.15 0.15 {}
T {wire loads} -40 770 0 0 0.3 0.3 {}
C {capa.sym} 0 880 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 850 0 0 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 910 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 160 880 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 850 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 910 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 320 880 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 850 0 0 {name=l53 sig_type=std_logic lab=y1}
C {lab_pin.sym} 320 910 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 480 880 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 850 0 0 {name=l55 sig_type=std_logic lab=outb}
C {lab_pin.sym} 480 910 0 0 {name=l56 sig_type=std_logic lab=vss}
