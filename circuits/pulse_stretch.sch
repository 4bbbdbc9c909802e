v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse stretcher} -200 -220 0 0 0.5 0.5 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=in}
C {opin.sym} -120 -110 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=vss}
T {catch node} -40 110 0 0 0.3 0.3 {}
T {A detector pulse pulls x low, and once out starts to rise the keeper lets go and MNL1 holds x low, so a pulse of a few picoseconds gives a whole output pulse. x is released only when the delay line has turned rb low and the input has fallen, so the output is one pulse for every input pulse, never shorter than the line and never shorter than the input.} -40 140 0 0 0.2 0.2 {}
C {nmos4.sym} 0 230 0 0 {name=MNI model=nmos_slvt nfin=3 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 200 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 230 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3 fins slvt: pulls x low on a 7 ps pulse of 0.4 V at ss, with MPH a third of the clock buffer's input gates} -40 275 0 0 0.15 0.15 {}
C {pmos4.sym} 640 230 0 0 {name=MPK1 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 200 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 260 0 1 {name=l7 sig_type=std_logic lab=kp}
C {lab_pin.sym} 660 230 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: keeper, two in series lose to MNI at a 0.4 V input} 600 275 0 0 0.15 0.15 {}
C {pmos4.sym} 1280 230 0 0 {name=MPK2 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1300 200 0 1 {name=l81 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1260 230 0 0 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 260 0 1 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 230 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {1 fin: keeper next to x} 1240 275 0 0 0.15 0.15 {}
C {nmos4.sym} 1920 230 0 0 {name=MNL1 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 1940 200 0 1 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 1900 230 0 0 {name=l86 sig_type=std_logic lab=out}
C {lab_pin.sym} 1940 260 0 1 {name=l87 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1940 230 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: latches x low once out starts to rise, so a marginal pulse gives a full output or none} 1880 275 0 0 0.15 0.15 {}
C {nmos4.sym} 2560 230 0 0 {name=MNL2 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 2580 200 0 1 {name=l89 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2540 230 0 0 {name=l90 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2580 260 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 230 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: lets go of x when rb falls, so the release meets no fight} 2520 275 0 0 0.15 0.15 {}
T {release} -40 340 0 0 0.3 0.3 {}
C {pmos4.sym} 0 430 0 0 {name=MPR model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 400 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 430 0 0 {name=l10 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 460 0 1 {name=l11 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 430 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2 fins: release, restores x through MPH} -40 475 0 0 0.15 0.15 {}
C {pmos4.sym} 640 430 0 0 {name=MPH model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 400 0 1 {name=l13 sig_type=std_logic lab=hp}
C {lab_pin.sym} 620 430 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 460 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 430 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: holds the release off while the input is high, least input load} 600 475 0 0 0.15 0.15 {}
T {output} -40 540 0 0 0.3 0.3 {}
C {pmos4.sym} 0 630 0 0 {name=MPO model=pmos_lvt nfin=2 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 600 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 630 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 660 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: skewed high, so a small drop of x starts out} -40 675 0 0 0.15 0.15 {}
C {nmos4.sym} 640 630 0 0 {name=MNO model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 660 600 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 630 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 660 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 630 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: trailing edge, not timed} 600 675 0 0 0.15 0.15 {}
T {delay line, three inverters} -40 740 0 0 0.3 0.3 {}
T {The line sets the output width and must turn round inside the 250 ps between two pulses of one detector.} -40 770 0 0 0.2 0.2 {}
C {pmos4.sym} 0 860 0 0 {name=MPD1 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 830 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 890 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 860 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: least load on out} -40 905 0 0 0.15 0.15 {}
C {nmos4.sym} 0 1000 0 0 {name=MND1 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 20 970 0 1 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 1000 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1030 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: line stage} -40 1045 0 0 0.15 0.15 {}
C {pmos4.sym} 400 860 0 0 {name=MPD2 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 420 830 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 860 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 890 0 1 {name=l35 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 860 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: line stage} 360 905 0 0 0.15 0.15 {}
C {nmos4.sym} 400 1000 0 0 {name=MND2 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 420 970 0 1 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 1000 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 1030 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: line stage} 360 1045 0 0 0.15 0.15 {}
C {pmos4.sym} 800 860 0 0 {name=MPD3 model=pmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 820 830 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 860 0 0 {name=l42 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 890 0 1 {name=l43 sig_type=std_logic lab=rb}
C {lab_pin.sym} 820 860 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: drives the release gates} 760 905 0 0 0.15 0.15 {}
C {nmos4.sym} 800 1000 0 0 {name=MND3 model=nmos_lvt nfin=1 format="@name @pinlist @model nfin=@nfin delvtrand=\{mm_sigma*agauss(0,1,1)\}"}
C {lab_pin.sym} 820 970 0 1 {name=l45 sig_type=std_logic lab=rb}
C {lab_pin.sym} 780 1000 0 0 {name=l46 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 1030 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: line stage} 760 1045 0 0 0.15 0.15 {}
T {line loads} -40 1110 0 0 0.3 0.3 {}
C {capa.sym} 0 1220 0 0 {name=CD1 m=1 value="\{0.5f*c_scale\}"}
C {lab_pin.sym} 0 1190 0 0 {name=l65 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 1250 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 160 1220 0 0 {name=CD2 m=1 value="\{0.5f*c_scale\}"}
C {lab_pin.sym} 160 1190 0 0 {name=l67 sig_type=std_logic lab=d2}
C {lab_pin.sym} 160 1250 0 0 {name=l68 sig_type=std_logic lab=vss}
T {0.5 fF each: with the release, outputs of 75 to 85 ps at ss} 0 1280 0 0 0.15 0.15 {}
T {wire loads} -40 1340 0 0 0.3 0.3 {}
C {capa.sym} 0 1450 0 0 {name=CW1 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 0 1420 0 0 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 1480 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 160 1450 0 0 {name=CW2 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 160 1420 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 1480 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 320 1450 0 0 {name=CW3 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 320 1420 0 0 {name=l77 sig_type=std_logic lab=rb}
C {lab_pin.sym} 320 1480 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 480 1450 0 0 {name=CW4 m=1 value="\{0.15f*c_scale*wire_scale\}"}
C {lab_pin.sym} 480 1420 0 0 {name=l79 sig_type=std_logic lab=hp}
C {lab_pin.sym} 480 1480 0 0 {name=l80 sig_type=std_logic lab=vss}
