v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS output buffer} -400 -300 0 0 0.4 0.4 {}
T {Input pair and tail} -60 -200 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mira}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {few fins to keep ring load small} 110 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=mirb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {matches N1} 110 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=N3 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {tail at 10 uA/fin, 2x min length} 110 310 0 0 0.2 0.2 {}
T {Mirror loads} 640 -200 0 0 0.3 0.3 {}
C {pfet.sym} 700 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=mira}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=mira}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vdd}
T {diode, same fins as the input pair} 810 -10 0 0 0.2 0.2 {}
C {pfet.sym} 700 160 0 0 {name=N5 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 160 0 0 {name=l18 lab=mirb}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=mirb}
C {lab_pin.sym} 720 160 0 1 {name=l20 lab=vdd}
T {matches N4} 810 150 0 0 0.2 0.2 {}
C {pfet.sym} 700 320 0 0 {name=N6 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 320 0 0 {name=l22 lab=mira}
C {lab_pin.sym} 720 350 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 720 320 0 1 {name=l24 lab=vdd}
T {2x mirror pulls outp up} 810 310 0 0 0.2 0.2 {}
C {pfet.sym} 700 480 0 0 {name=N7 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 720 450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 480 0 0 {name=l26 lab=mirb}
C {lab_pin.sym} 720 510 0 1 {name=l27 lab=sinkp}
C {lab_pin.sym} 720 480 0 1 {name=l28 lab=vdd}
T {1x copy for the pull-down path} 810 470 0 0 0.2 0.2 {}
C {nfet.sym} 700 640 0 0 {name=N8 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 720 610 0 1 {name=l29 lab=sinkp}
C {lab_pin.sym} 680 640 0 0 {name=l30 lab=sinkp}
C {lab_pin.sym} 720 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=l32 lab=vss}
T {diode, small for a fast node} 810 630 0 0 0.2 0.2 {}
C {nfet.sym} 700 800 0 0 {name=N9 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 770 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 680 800 0 0 {name=l34 lab=sinkp}
C {lab_pin.sym} 720 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l36 lab=vss}
T {2x mirror pulls outp down} 810 790 0 0 0.2 0.2 {}
C {pfet.sym} 700 960 0 0 {name=N10 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 720 930 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 960 0 0 {name=l38 lab=mirb}
C {lab_pin.sym} 720 990 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 720 960 0 1 {name=l40 lab=vdd}
T {2x mirror pulls outn up} 810 950 0 0 0.2 0.2 {}
C {pfet.sym} 700 1120 0 0 {name=N11 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 720 1090 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 1120 0 0 {name=l42 lab=mira}
C {lab_pin.sym} 720 1150 0 1 {name=l43 lab=sinkn}
C {lab_pin.sym} 720 1120 0 1 {name=l44 lab=vdd}
T {1x copy for the pull-down path} 810 1110 0 0 0.2 0.2 {}
C {nfet.sym} 700 1280 0 0 {name=N12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 720 1250 0 1 {name=l45 lab=sinkn}
C {lab_pin.sym} 680 1280 0 0 {name=l46 lab=sinkn}
C {lab_pin.sym} 720 1310 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 1280 0 1 {name=l48 lab=vss}
T {diode, small for a fast node} 810 1270 0 0 0.2 0.2 {}
C {nfet.sym} 700 1440 0 0 {name=N13 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 1410 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 680 1440 0 0 {name=l50 lab=sinkn}
C {lab_pin.sym} 720 1470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 1440 0 1 {name=l52 lab=vss}
T {2x mirror pulls outn down} 810 1430 0 0 0.2 0.2 {}
T {Restoring inverters and latch} 1340 -200 0 0 0.3 0.3 {}
C {pfet.sym} 1400 0 0 0 {name=N14 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1420 30 0 1 {name=l55 lab=restn}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=vdd}
T {light load on the mirror output} 1510 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1400 160 0 0 {name=N15 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 130 0 1 {name=l57 lab=restn}
C {lab_pin.sym} 1380 160 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1420 190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 160 0 1 {name=l60 lab=vss}
T {light load on the mirror output} 1510 150 0 0 0.2 0.2 {}
C {pfet.sym} 1400 320 0 0 {name=N16 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1420 350 0 1 {name=l63 lab=restp}
C {lab_pin.sym} 1420 320 0 1 {name=l64 lab=vdd}
T {light load on the mirror output} 1510 310 0 0 0.2 0.2 {}
C {nfet.sym} 1400 480 0 0 {name=N17 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 450 0 1 {name=l65 lab=restp}
C {lab_pin.sym} 1380 480 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1420 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1420 480 0 1 {name=l68 lab=vss}
T {light load on the mirror output} 1510 470 0 0 0.2 0.2 {}
C {pfet.sym} 1400 640 0 0 {name=N18 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 610 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 640 0 0 {name=l70 lab=restn}
C {lab_pin.sym} 1420 670 0 1 {name=l71 lab=restp}
C {lab_pin.sym} 1420 640 0 1 {name=l72 lab=vdd}
T {weak latch, aligns restp and restn crossings} 1510 630 0 0 0.2 0.2 {}
C {nfet.sym} 1400 800 0 0 {name=N19 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 770 0 1 {name=l73 lab=restp}
C {lab_pin.sym} 1380 800 0 0 {name=l74 lab=restn}
C {lab_pin.sym} 1420 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l76 lab=vss}
T {weak latch, aligns restp and restn crossings} 1510 790 0 0 0.2 0.2 {}
C {pfet.sym} 1400 960 0 0 {name=N20 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 930 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1380 960 0 0 {name=l78 lab=restp}
C {lab_pin.sym} 1420 990 0 1 {name=l79 lab=restn}
C {lab_pin.sym} 1420 960 0 1 {name=l80 lab=vdd}
T {weak latch, aligns restp and restn crossings} 1510 950 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1120 0 0 {name=N21 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 1090 0 1 {name=l81 lab=restn}
C {lab_pin.sym} 1380 1120 0 0 {name=l82 lab=restp}
C {lab_pin.sym} 1420 1150 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 1120 0 1 {name=l84 lab=vss}
T {weak latch, aligns restp and restn crossings} 1510 1110 0 0 0.2 0.2 {}
T {Enable gates} 2040 -200 0 0 0.3 0.3 {}
C {pfet.sym} 2100 0 0 0 {name=N22 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2120 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l86 lab=restp}
C {lab_pin.sym} 2120 30 0 1 {name=l87 lab=gatep}
C {lab_pin.sym} 2120 0 0 1 {name=l88 lab=vdd}
T {fanout about 4 into the driver} 2210 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2100 160 0 0 {name=N23 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2120 130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2080 160 0 0 {name=l90 lab=enable}
C {lab_pin.sym} 2120 190 0 1 {name=l91 lab=gatep}
C {lab_pin.sym} 2120 160 0 1 {name=l92 lab=vdd}
T {holds gatep high when disabled} 2210 150 0 0 0.2 0.2 {}
C {nfet.sym} 2100 320 0 0 {name=N24 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2120 290 0 1 {name=l93 lab=gatep}
C {lab_pin.sym} 2080 320 0 0 {name=l94 lab=restp}
C {lab_pin.sym} 2120 350 0 1 {name=l95 lab=stackp}
C {lab_pin.sym} 2120 320 0 1 {name=l96 lab=vss}
T {series stack, trimmed to center the duty cycle} 2210 310 0 0 0.2 0.2 {}
C {nfet.sym} 2100 480 0 0 {name=N25 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2120 450 0 1 {name=l97 lab=stackp}
C {lab_pin.sym} 2080 480 0 0 {name=l98 lab=enable}
C {lab_pin.sym} 2120 510 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l100 lab=vss}
T {series stack, trimmed to center the duty cycle} 2210 470 0 0 0.2 0.2 {}
C {pfet.sym} 2100 640 0 0 {name=N26 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2120 610 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2080 640 0 0 {name=l102 lab=restn}
C {lab_pin.sym} 2120 670 0 1 {name=l103 lab=gaten}
C {lab_pin.sym} 2120 640 0 1 {name=l104 lab=vdd}
T {fanout about 4 into the driver} 2210 630 0 0 0.2 0.2 {}
C {pfet.sym} 2100 800 0 0 {name=N27 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2120 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l106 lab=enable}
C {lab_pin.sym} 2120 830 0 1 {name=l107 lab=gaten}
C {lab_pin.sym} 2120 800 0 1 {name=l108 lab=vdd}
T {holds gaten high when disabled} 2210 790 0 0 0.2 0.2 {}
C {nfet.sym} 2100 960 0 0 {name=N28 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2120 930 0 1 {name=l109 lab=gaten}
C {lab_pin.sym} 2080 960 0 0 {name=l110 lab=restn}
C {lab_pin.sym} 2120 990 0 1 {name=l111 lab=stackn}
C {lab_pin.sym} 2120 960 0 1 {name=l112 lab=vss}
T {series stack, trimmed to center the duty cycle} 2210 950 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1120 0 0 {name=N29 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2120 1090 0 1 {name=l113 lab=stackn}
C {lab_pin.sym} 2080 1120 0 0 {name=l114 lab=enable}
C {lab_pin.sym} 2120 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2120 1120 0 1 {name=l116 lab=vss}
T {series stack, trimmed to center the duty cycle} 2210 1110 0 0 0.2 0.2 {}
T {Drivers} 2740 -200 0 0 0.3 0.3 {}
C {pfet.sym} 2800 0 0 0 {name=N30 model=pmos_slvt l=20n nfin=28}
C {lab_pin.sym} 2820 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l118 lab=gatep}
C {lab_pin.sym} 2820 30 0 1 {name=l119 lab=clkp}
C {lab_pin.sym} 2820 0 0 1 {name=l120 lab=vdd}
T {20 ps edges into 40 fF at tt} 2910 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2800 160 0 0 {name=N31 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2820 130 0 1 {name=l121 lab=clkp}
C {lab_pin.sym} 2780 160 0 0 {name=l122 lab=gatep}
C {lab_pin.sym} 2820 190 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2820 160 0 1 {name=l124 lab=vss}
T {20 ps edges into 40 fF at tt} 2910 150 0 0 0.2 0.2 {}
C {pfet.sym} 2800 320 0 0 {name=N32 model=pmos_slvt l=20n nfin=28}
C {lab_pin.sym} 2820 290 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2780 320 0 0 {name=l126 lab=gaten}
C {lab_pin.sym} 2820 350 0 1 {name=l127 lab=clkn}
C {lab_pin.sym} 2820 320 0 1 {name=l128 lab=vdd}
T {20 ps edges into 40 fF at tt} 2910 310 0 0 0.2 0.2 {}
C {nfet.sym} 2800 480 0 0 {name=N33 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2820 450 0 1 {name=l129 lab=clkn}
C {lab_pin.sym} 2780 480 0 0 {name=l130 lab=gaten}
C {lab_pin.sym} 2820 510 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l132 lab=vss}
T {20 ps edges into 40 fF at tt} 2910 470 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=enable}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=clkp}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=clkn}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vbias}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
