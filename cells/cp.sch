v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current sources} 0 -150 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=200n nfin=40}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {source at low overdrive for 0.45 V compliance, long for output resistance} 70 -60 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=N2 model=pmos_slvt l=200n nfin=40}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {source at low overdrive for 0.45 V compliance, long for output resistance} 430 -60 0 0 0.2 0.2 {}
T {pair A, up steers to outn} 0 370 0 0 0.3 0.3 {}
C {nfet.sym} 0 520 0 0 {name=N3 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 490 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -20 520 0 0 {name=l10 lab=up}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=ta}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=vss}
T {full-swing gate, four fins keep the tail node high} 70 460 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=N4 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 490 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 340 520 0 0 {name=l14 lab=upb}
C {lab_pin.sym} 380 550 0 1 {name=l15 lab=ta}
C {lab_pin.sym} 380 520 0 1 {name=l16 lab=vss}
T {full-swing gate, four fins keep the tail node high} 430 460 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=N5 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 740 490 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 700 520 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 740 550 0 1 {name=l19 lab=ta1}
C {lab_pin.sym} 740 520 0 1 {name=l20 lab=vss}
T {stack of three mirrors the l=40n diode 1:1, lower mismatch and higher output resistance} 790 460 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=N6 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 1100 490 0 1 {name=l21 lab=ta1}
C {lab_pin.sym} 1060 520 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1100 550 0 1 {name=l23 lab=ta2}
C {lab_pin.sym} 1100 520 0 1 {name=l24 lab=vss}
T {stack of three mirrors the l=40n diode 1:1, lower mismatch and higher output resistance} 1150 460 0 0 0.2 0.2 {}
C {nfet.sym} 1440 520 0 0 {name=N7 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 1460 490 0 1 {name=l25 lab=ta2}
C {lab_pin.sym} 1420 520 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1460 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l28 lab=vss}
T {stack of three mirrors the l=40n diode 1:1, lower mismatch and higher output resistance} 1510 460 0 0 0.2 0.2 {}
T {pair B, dn steers to outp} 0 890 0 0 0.3 0.3 {}
C {nfet.sym} 0 1040 0 0 {name=N8 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 1010 0 1 {name=l29 lab=outp}
C {lab_pin.sym} -20 1040 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 20 1070 0 1 {name=l31 lab=tb}
C {lab_pin.sym} 20 1040 0 1 {name=l32 lab=vss}
T {full-swing gate, four fins keep the tail node high} 70 980 0 0 0.2 0.2 {}
C {nfet.sym} 360 1040 0 0 {name=N9 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 380 1010 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 340 1040 0 0 {name=l34 lab=dnb}
C {lab_pin.sym} 380 1070 0 1 {name=l35 lab=tb}
C {lab_pin.sym} 380 1040 0 1 {name=l36 lab=vss}
T {full-swing gate, four fins keep the tail node high} 430 980 0 0 0.2 0.2 {}
C {nfet.sym} 720 1040 0 0 {name=N10 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 740 1010 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 700 1040 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 740 1070 0 1 {name=l39 lab=tb1}
C {lab_pin.sym} 740 1040 0 1 {name=l40 lab=vss}
T {stack of three mirrors the l=40n diode 1:1, lower mismatch and higher output resistance} 790 980 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1040 0 0 {name=N11 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 1100 1010 0 1 {name=l41 lab=tb1}
C {lab_pin.sym} 1060 1040 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1100 1070 0 1 {name=l43 lab=tb2}
C {lab_pin.sym} 1100 1040 0 1 {name=l44 lab=vss}
T {stack of three mirrors the l=40n diode 1:1, lower mismatch and higher output resistance} 1150 980 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1040 0 0 {name=N12 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 1460 1010 0 1 {name=l45 lab=tb2}
C {lab_pin.sym} 1420 1040 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1460 1070 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1460 1040 0 1 {name=l48 lab=vss}
T {stack of three mirrors the l=40n diode 1:1, lower mismatch and higher output resistance} 1510 980 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=up}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=upb}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=dn}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vbp}
C {iopin.sym} -400 60 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p10 lab=vss}
