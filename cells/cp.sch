v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopped current sources, the first pump's common mode} 0 -150 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=N1a model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=s1a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 70 -60 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=N1b model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=s1b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=s1a}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 430 -60 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=N1c model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=s1c}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=s1b}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 790 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=N1d model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=s1d}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=s1c}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 1150 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1440 0 0 0 {name=N1e model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=s1d}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {4 fins at the chopped node, whose charge moves between the outputs at every chop} 1510 -60 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=N2a model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=s2a}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 70 200 0 0 0.2 0.2 {}
C {pfet.sym} 360 260 0 0 {name=N2b model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 380 230 0 1 {name=l25 lab=s2b}
C {lab_pin.sym} 340 260 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 380 290 0 1 {name=l27 lab=s2a}
C {lab_pin.sym} 380 260 0 1 {name=l28 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 430 200 0 0 0.2 0.2 {}
C {pfet.sym} 720 260 0 0 {name=N2c model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 740 230 0 1 {name=l29 lab=s2c}
C {lab_pin.sym} 700 260 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 740 290 0 1 {name=l31 lab=s2b}
C {lab_pin.sym} 740 260 0 1 {name=l32 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 790 200 0 0 0.2 0.2 {}
C {pfet.sym} 1080 260 0 0 {name=N2d model=pmos_rvt l=40n nfin=40}
C {lab_pin.sym} 1100 230 0 1 {name=l33 lab=s2d}
C {lab_pin.sym} 1060 260 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1100 290 0 1 {name=l35 lab=s2c}
C {lab_pin.sym} 1100 260 0 1 {name=l36 lab=vdd}
T {five 40 nm gates in series make the 200 nm source; rvt puts the gate of the first pump near the feedback amplifier balance} 1150 200 0 0 0.2 0.2 {}
C {pfet.sym} 1440 260 0 0 {name=N2e model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1460 230 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 1420 260 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1460 290 0 1 {name=l39 lab=s2d}
C {lab_pin.sym} 1460 260 0 1 {name=l40 lab=vdd}
T {4 fins at the chopped node, whose charge moves between the outputs at every chop} 1510 200 0 0 0.2 0.2 {}
T {chop switches, both off when chop and chopb are tied high} 0 630 0 0 0.3 0.3 {}
C {pfet.sym} 0 780 0 0 {name=N13 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=outp}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=chopb}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=vdd}
T {source 1 to outp while chop is high; two fins keep the chopped node small} 70 720 0 0 0.2 0.2 {}
C {pfet.sym} 360 780 0 0 {name=N14 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 750 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 340 780 0 0 {name=l46 lab=chop}
C {lab_pin.sym} 380 810 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 380 780 0 1 {name=l48 lab=vdd}
T {source 1 to outn while chop is low} 430 720 0 0 0.2 0.2 {}
C {pfet.sym} 720 780 0 0 {name=N15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 750 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 700 780 0 0 {name=l50 lab=chopb}
C {lab_pin.sym} 740 810 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 740 780 0 1 {name=l52 lab=vdd}
T {source 2 to outn while chop is high} 790 720 0 0 0.2 0.2 {}
C {pfet.sym} 1080 780 0 0 {name=N16 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 750 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1060 780 0 0 {name=l54 lab=chop}
C {lab_pin.sym} 1100 810 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 1100 780 0 1 {name=l56 lab=vdd}
T {source 2 to outp while chop is low} 1150 720 0 0 0.2 0.2 {}
T {dump sources, on only when chop and chopb are tied high} 0 1040 0 0 0.3 0.3 {}
C {nfet.sym} 0 1150 0 0 {name=Nsel1 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1120 0 1 {name=l57 lab=gd}
C {lab_pin.sym} -20 1150 0 0 {name=l58 lab=chop}
C {lab_pin.sym} 20 1180 0 1 {name=l59 lab=gm}
C {lab_pin.sym} 20 1150 0 1 {name=l60 lab=vss}
T {passes vbp to the dump source gates only while chop and chopb are both high} 70 1090 0 0 0.2 0.2 {}
C {nfet.sym} 360 1150 0 0 {name=Nsel2 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 1120 0 1 {name=l61 lab=gm}
C {lab_pin.sym} 340 1150 0 0 {name=l62 lab=chopb}
C {lab_pin.sym} 380 1180 0 1 {name=l63 lab=vbp}
C {lab_pin.sym} 380 1150 0 1 {name=l64 lab=vss}
T {one long fin keeps the charge that the chop edge overlap moves small} 430 1090 0 0 0.2 0.2 {}
C {pfet.sym} 720 1150 0 0 {name=Nsel3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 1120 0 1 {name=l65 lab=gd}
C {lab_pin.sym} 700 1150 0 0 {name=l66 lab=chop}
C {lab_pin.sym} 740 1180 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 1150 0 1 {name=l68 lab=vdd}
T {holds the dump sources off while chop is low} 790 1090 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1150 0 0 {name=Nsel4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 1120 0 1 {name=l69 lab=gd}
C {lab_pin.sym} 1060 1150 0 0 {name=l70 lab=chopb}
C {lab_pin.sym} 1100 1180 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1100 1150 0 1 {name=l72 lab=vdd}
T {holds the dump sources off while chopb is low} 1150 1090 0 0 0.2 0.2 {}
C {pfet.sym} 0 1410 0 0 {name=Ndn1 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 20 1380 0 1 {name=l73 lab=dn1}
C {lab_pin.sym} -20 1410 0 0 {name=l74 lab=gd}
C {lab_pin.sym} 20 1440 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1410 0 1 {name=l76 lab=vdd}
T {two 80-fin gates in series carry the second pump's 104 uA (ss, band 7) with their gate near 0.25 V} 70 1350 0 0 0.2 0.2 {}
C {pfet.sym} 360 1410 0 0 {name=Ndn2 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 380 1380 0 1 {name=l77 lab=dumpn}
C {lab_pin.sym} 340 1410 0 0 {name=l78 lab=gd}
C {lab_pin.sym} 380 1440 0 1 {name=l79 lab=dn1}
C {lab_pin.sym} 380 1410 0 1 {name=l80 lab=vdd}
T {rvt, so the source leaks little into the held dump node of the first pump} 430 1350 0 0 0.2 0.2 {}
C {pfet.sym} 720 1410 0 0 {name=Ndp1 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 740 1380 0 1 {name=l81 lab=dp1}
C {lab_pin.sym} 700 1410 0 0 {name=l82 lab=gd}
C {lab_pin.sym} 740 1440 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 740 1410 0 1 {name=l84 lab=vdd}
T {two 80-fin gates in series carry the second pump's 104 uA (ss, band 7) with their gate near 0.25 V} 790 1350 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1410 0 0 {name=Ndp2 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1100 1380 0 1 {name=l85 lab=dumpp}
C {lab_pin.sym} 1060 1410 0 0 {name=l86 lab=gd}
C {lab_pin.sym} 1100 1440 0 1 {name=l87 lab=dp1}
C {lab_pin.sym} 1100 1410 0 1 {name=l88 lab=vdd}
T {rvt, so the source leaks little into the held dump node of the first pump} 1150 1350 0 0 0.2 0.2 {}
T {tail A, up steers to outn, else to dumpn} 0 1670 0 0 0.3 0.3 {}
C {nfet.sym} 0 1780 0 0 {name=N3 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 1750 0 1 {name=l89 lab=outn}
C {lab_pin.sym} -20 1780 0 0 {name=l90 lab=up}
C {lab_pin.sym} 20 1810 0 1 {name=l91 lab=ta}
C {lab_pin.sym} 20 1780 0 1 {name=l92 lab=vss}
T {16 fins drop 65 mV at the second pump's 104 uA (ss, band 7), which leaves its stack 0.2 V} 70 1720 0 0 0.2 0.2 {}
C {nfet.sym} 360 1780 0 0 {name=N4 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 1750 0 1 {name=l93 lab=dumpn}
C {lab_pin.sym} 340 1780 0 0 {name=l94 lab=upb}
C {lab_pin.sym} 380 1810 0 1 {name=l95 lab=ta}
C {lab_pin.sym} 380 1780 0 1 {name=l96 lab=vss}
T {same as the output switch, so the tail node sees the same load in both states} 430 1720 0 0 0.2 0.2 {}
C {nfet.sym} 720 1780 0 0 {name=N5 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 740 1750 0 1 {name=l97 lab=ta}
C {lab_pin.sym} 700 1780 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 740 1810 0 1 {name=l99 lab=ta1}
C {lab_pin.sym} 740 1780 0 1 {name=l100 lab=vss}
T {three 60-fin gates: 180 fins of area for the first pump's up and dn match, and a low enough density that the second pump's stack needs only 0.2 V} 790 1720 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1780 0 0 {name=N6 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1100 1750 0 1 {name=l101 lab=ta1}
C {lab_pin.sym} 1060 1780 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1100 1810 0 1 {name=l103 lab=ta2}
C {lab_pin.sym} 1100 1780 0 1 {name=l104 lab=vss}
T {three 60-fin gates: 180 fins of area for the first pump's up and dn match, and a low enough density that the second pump's stack needs only 0.2 V} 1150 1720 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1780 0 0 {name=N7 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1460 1750 0 1 {name=l105 lab=ta2}
C {lab_pin.sym} 1420 1780 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1460 1810 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1460 1780 0 1 {name=l108 lab=vss}
T {three 60-fin gates: 180 fins of area for the first pump's up and dn match, and a low enough density that the second pump's stack needs only 0.2 V} 1510 1720 0 0 0.2 0.2 {}
T {tail B, dn steers to outp, else to dumpp} 0 2190 0 0 0.3 0.3 {}
C {nfet.sym} 0 2300 0 0 {name=N8 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 2270 0 1 {name=l109 lab=outp}
C {lab_pin.sym} -20 2300 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 20 2330 0 1 {name=l111 lab=tb}
C {lab_pin.sym} 20 2300 0 1 {name=l112 lab=vss}
T {16 fins drop 65 mV at the second pump's 104 uA (ss, band 7), which leaves its stack 0.2 V} 70 2240 0 0 0.2 0.2 {}
C {nfet.sym} 360 2300 0 0 {name=N9 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 380 2270 0 1 {name=l113 lab=dumpp}
C {lab_pin.sym} 340 2300 0 0 {name=l114 lab=dnb}
C {lab_pin.sym} 380 2330 0 1 {name=l115 lab=tb}
C {lab_pin.sym} 380 2300 0 1 {name=l116 lab=vss}
T {same as the output switch, so the tail node sees the same load in both states} 430 2240 0 0 0.2 0.2 {}
C {nfet.sym} 720 2300 0 0 {name=N10 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 740 2270 0 1 {name=l117 lab=tb}
C {lab_pin.sym} 700 2300 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 740 2330 0 1 {name=l119 lab=tb1}
C {lab_pin.sym} 740 2300 0 1 {name=l120 lab=vss}
T {three 60-fin gates: 180 fins of area for the first pump's up and dn match, and a low enough density that the second pump's stack needs only 0.2 V} 790 2240 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2300 0 0 {name=N11 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1100 2270 0 1 {name=l121 lab=tb1}
C {lab_pin.sym} 1060 2300 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1100 2330 0 1 {name=l123 lab=tb2}
C {lab_pin.sym} 1100 2300 0 1 {name=l124 lab=vss}
T {three 60-fin gates: 180 fins of area for the first pump's up and dn match, and a low enough density that the second pump's stack needs only 0.2 V} 1150 2240 0 0 0.2 0.2 {}
C {nfet.sym} 1440 2300 0 0 {name=N12 model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1460 2270 0 1 {name=l125 lab=tb2}
C {lab_pin.sym} 1420 2300 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 1460 2330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1460 2300 0 1 {name=l128 lab=vss}
T {three 60-fin gates: 180 fins of area for the first pump's up and dn match, and a low enough density that the second pump's stack needs only 0.2 V} 1510 2240 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=up}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=upb}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=dn}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=chop}
C {iopin.sym} -400 0 0 0 {name=p6 lab=chopb}
C {iopin.sym} -400 20 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 60 0 0 {name=p9 lab=dumpp}
C {iopin.sym} -400 80 0 0 {name=p10 lab=dumpn}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p12 lab=vbp}
C {iopin.sym} -400 140 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p14 lab=vss}
