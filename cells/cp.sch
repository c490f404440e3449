v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current sources, chopped between the outputs} 0 -150 0 0 0.3 0.3 {}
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
T {chop switches} 0 370 0 0 0.3 0.3 {}
C {pfet.sym} 0 520 0 0 {name=N13 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=outp}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=chopb}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vdd}
T {source 1 to outp while chop is high; two fins keep the chopped node small} 70 460 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=N14 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 490 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 340 520 0 0 {name=l46 lab=chop}
C {lab_pin.sym} 380 550 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 380 520 0 1 {name=l48 lab=vdd}
T {source 1 to outn while chop is low} 430 460 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=N15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 490 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 700 520 0 0 {name=l50 lab=chopb}
C {lab_pin.sym} 740 550 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 740 520 0 1 {name=l52 lab=vdd}
T {source 2 to outn while chop is high} 790 460 0 0 0.2 0.2 {}
C {pfet.sym} 1080 520 0 0 {name=N16 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 490 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 1060 520 0 0 {name=l54 lab=chop}
C {lab_pin.sym} 1100 550 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 1100 520 0 1 {name=l56 lab=vdd}
T {source 2 to outp while chop is low} 1150 460 0 0 0.2 0.2 {}
T {tail A, up steers to outn, else to dumpn} 0 890 0 0 0.3 0.3 {}
C {nfet.sym} 0 1040 0 0 {name=N3 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=outn}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=up}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=ta}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=vss}
T {full-swing gate, four fins keep the tail node high} 70 980 0 0 0.2 0.2 {}
C {nfet.sym} 360 1040 0 0 {name=N4 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 1010 0 1 {name=l61 lab=dumpn}
C {lab_pin.sym} 340 1040 0 0 {name=l62 lab=upb}
C {lab_pin.sym} 380 1070 0 1 {name=l63 lab=ta}
C {lab_pin.sym} 380 1040 0 1 {name=l64 lab=vss}
T {same as the output switch, so the tail node sees the same load in both states} 430 980 0 0 0.2 0.2 {}
C {nfet.sym} 720 1040 0 0 {name=N5 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 740 1010 0 1 {name=l65 lab=ta}
C {lab_pin.sym} 700 1040 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 740 1070 0 1 {name=l67 lab=ta1}
C {lab_pin.sym} 740 1040 0 1 {name=l68 lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 790 980 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1040 0 0 {name=N6 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1100 1010 0 1 {name=l69 lab=ta1}
C {lab_pin.sym} 1060 1040 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1100 1070 0 1 {name=l71 lab=ta2}
C {lab_pin.sym} 1100 1040 0 1 {name=l72 lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1150 980 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1040 0 0 {name=N7 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1460 1010 0 1 {name=l73 lab=ta2}
C {lab_pin.sym} 1420 1040 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1460 1070 0 1 {name=l75 lab=ta3}
C {lab_pin.sym} 1460 1040 0 1 {name=l76 lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1510 980 0 0 0.2 0.2 {}
C {nfet.sym} 720 1300 0 0 {name=N17 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 740 1270 0 1 {name=lta0d lab=ta3}
C {lab_pin.sym} 700 1300 0 0 {name=lta0g lab=vbn}
C {lab_pin.sym} 740 1330 0 1 {name=lta0s lab=ta4}
C {lab_pin.sym} 740 1300 0 1 {name=lta0b lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 790 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1300 0 0 {name=N18 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1100 1270 0 1 {name=lta1d lab=ta4}
C {lab_pin.sym} 1060 1300 0 0 {name=lta1g lab=vbn}
C {lab_pin.sym} 1100 1330 0 1 {name=lta1s lab=ta5}
C {lab_pin.sym} 1100 1300 0 1 {name=lta1b lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1150 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1300 0 0 {name=N19 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1460 1270 0 1 {name=lta2d lab=ta5}
C {lab_pin.sym} 1420 1300 0 0 {name=lta2g lab=vbn}
C {lab_pin.sym} 1460 1330 0 1 {name=lta2s lab=vss}
C {lab_pin.sym} 1460 1300 0 1 {name=lta2b lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1510 1240 0 0 0.2 0.2 {}
T {tail B, dn steers to outp, else to dumpp} 0 1410 0 0 0.3 0.3 {}
C {nfet.sym} 0 1560 0 0 {name=N8 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 1530 0 1 {name=l77 lab=outp}
C {lab_pin.sym} -20 1560 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 20 1590 0 1 {name=l79 lab=tb}
C {lab_pin.sym} 20 1560 0 1 {name=l80 lab=vss}
T {full-swing gate, four fins keep the tail node high} 70 1500 0 0 0.2 0.2 {}
C {nfet.sym} 360 1560 0 0 {name=N9 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 1530 0 1 {name=l81 lab=dumpp}
C {lab_pin.sym} 340 1560 0 0 {name=l82 lab=dnb}
C {lab_pin.sym} 380 1590 0 1 {name=l83 lab=tb}
C {lab_pin.sym} 380 1560 0 1 {name=l84 lab=vss}
T {same as the output switch, so the tail node sees the same load in both states} 430 1500 0 0 0.2 0.2 {}
C {nfet.sym} 720 1560 0 0 {name=N10 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 740 1530 0 1 {name=l85 lab=tb}
C {lab_pin.sym} 700 1560 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 740 1590 0 1 {name=l87 lab=tb1}
C {lab_pin.sym} 740 1560 0 1 {name=l88 lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 790 1500 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1560 0 0 {name=N11 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1100 1530 0 1 {name=l89 lab=tb1}
C {lab_pin.sym} 1060 1560 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1100 1590 0 1 {name=l91 lab=tb2}
C {lab_pin.sym} 1100 1560 0 1 {name=l92 lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1150 1500 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1560 0 0 {name=N12 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1460 1530 0 1 {name=l93 lab=tb2}
C {lab_pin.sym} 1420 1560 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1460 1590 0 1 {name=l95 lab=tb3}
C {lab_pin.sym} 1460 1560 0 1 {name=l96 lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1510 1500 0 0 0.2 0.2 {}
C {nfet.sym} 720 1820 0 0 {name=N20 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 740 1790 0 1 {name=ltb0d lab=tb3}
C {lab_pin.sym} 700 1820 0 0 {name=ltb0g lab=vbn}
C {lab_pin.sym} 740 1850 0 1 {name=ltb0s lab=tb4}
C {lab_pin.sym} 740 1820 0 1 {name=ltb0b lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 790 1760 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1820 0 0 {name=N21 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1100 1790 0 1 {name=ltb1d lab=tb4}
C {lab_pin.sym} 1060 1820 0 0 {name=ltb1g lab=vbn}
C {lab_pin.sym} 1100 1850 0 1 {name=ltb1s lab=tb5}
C {lab_pin.sym} 1100 1820 0 1 {name=ltb1b lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1150 1760 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1820 0 0 {name=N22 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1460 1790 0 1 {name=ltb2d lab=tb5}
C {lab_pin.sym} 1420 1820 0 0 {name=ltb2g lab=vbn}
C {lab_pin.sym} 1460 1850 0 1 {name=ltb2s lab=vss}
C {lab_pin.sym} 1460 1820 0 1 {name=ltb2b lab=vss}
T {six 12-fin gates in series keep the ratio of three 6-fin gates at four times the area, for half the up and dn current mismatch} 1510 1760 0 0 0.2 0.2 {}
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
