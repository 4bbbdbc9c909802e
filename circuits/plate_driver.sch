v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plate driver} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=in}
C {opin.sym} -120 -110 0 0 {name=p2 lab=pad}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=vss}
T {inverter chain, taper about 3.4} -40 110 0 0 0.3 0.3 {}
C {nmos4.sym} 0 200 0 0 {name=MN1 model=nmos_lvt nfin=5 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {5 fins: light load on the serializer} -40 245 0 0 0.15 0.15 {}
C {pmos4.sym} 640 200 0 0 {name=MP1 model=pmos_lvt nfin=6 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 230 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {6 fins: PMOS about 20 % weaker per fin} 600 245 0 0 0.15 0.15 {}
C {nmos4.sym} 1280 200 0 0 {name=MN2 model=nmos_lvt nfin=18 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 170 0 1 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 200 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {18 fins: taper 3.6} 1240 245 0 0 0.15 0.15 {}
C {pmos4.sym} 1920 200 0 0 {name=MP2 model=pmos_lvt nfin=22 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 230 0 1 {name=l13 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1900 200 0 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1940 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {22 fins: PMOS about 20 % weaker per fin} 1880 245 0 0 0.15 0.15 {}
C {nmos4.sym} 0 400 0 0 {name=MN3 model=nmos_lvt nfin=60 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {60 fins: last input edge near 14 ps at ss} -40 445 0 0 0.15 0.15 {}
C {pmos4.sym} 640 400 0 0 {name=MP3 model=pmos_lvt nfin=76 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 430 0 1 {name=l21 sig_type=std_logic lab=a3}
C {lab_pin.sym} 620 400 0 0 {name=l22 sig_type=std_logic lab=a2}
C {lab_pin.sym} 660 370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {76 fins: rise matched to the fall} 600 445 0 0 0.15 0.15 {}
T {plate stage} -40 510 0 0 0.3 0.3 {}
C {nmos4.sym} 0 600 0 0 {name=MN4 model=nmos_slvt nfin=180 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=pad}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {180 fins SLVT: 10-90 % fall near 12.5 ps into the pad at ss} -40 645 0 0 0.15 0.15 {}
C {pmos4.sym} 640 600 0 0 {name=MP4 model=pmos_slvt nfin=236 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 630 0 1 {name=l29 sig_type=std_logic lab=pad}
C {lab_pin.sym} 620 600 0 0 {name=l30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 660 570 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {236 fins SLVT: rise matched to the fall at ss} 600 645 0 0 0.15 0.15 {}
T {wire loads} -40 770 0 0 0.3 0.3 {}
C {capa.sym} 0 880 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 850 0 0 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 910 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 160 880 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 850 0 0 {name=l35 sig_type=std_logic lab=a2}
C {lab_pin.sym} 160 910 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 320 880 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 850 0 0 {name=l37 sig_type=std_logic lab=a3}
C {lab_pin.sym} 320 910 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 480 880 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 850 0 0 {name=l39 sig_type=std_logic lab=pad}
C {lab_pin.sym} 480 910 0 0 {name=l40 sig_type=std_logic lab=vss}
