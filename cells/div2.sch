v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-2 with CMOS output} -400 -400 0 0 0.3 0.3 {}
T {vbias stays a port so the loop netlist is unchanged, but the divider biases itself from N19 and N20,} -400 -360 0 0 0.2 0.2 {}
T {because the shared fixed bias fell to a few microamps at ff and the latches stopped toggling.} -400 -340 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N28 model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {buffer tail, about 55 uA at tt} -60 60 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N29 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tb}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {buffer pair, 3 fins keep the ring load small} 340 60 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N30 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=cp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=tb}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {buffer pair, 3 fins keep the ring load small} 740 60 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=cp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {triode load, about 0.35 V swing} 1140 60 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=N32 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=cn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {triode load, about 0.35 V swing} 1540 60 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=tm}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {latch tail, about 70 uA at tt} 1940 60 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=N2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=sm}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=tm}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {clock switch, sense side} -60 320 0 0 0.2 0.2 {}
C {nfet.sym} 400 260 0 0 {name=N3 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=hm}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=cn}
C {lab_pin.sym} 420 290 0 1 {name=l31 lab=tm}
C {lab_pin.sym} 420 260 0 1 {name=l32 lab=vss}
T {clock switch, hold side 5x wider so both latches hold near the crossing} 340 320 0 0 0.2 0.2 {}
C {nfet.sym} 800 260 0 0 {name=N4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=mn}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=sn}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=sm}
C {lab_pin.sym} 820 260 0 1 {name=l36 lab=vss}
T {sense pair, small against the hold pair} 740 320 0 0 0.2 0.2 {}
C {nfet.sym} 1200 260 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=mp}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=sp}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=sm}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
T {sense pair, small against the hold pair} 1140 320 0 0 0.2 0.2 {}
C {nfet.sym} 1600 260 0 0 {name=N6 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=mn}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=mp}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=hm}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=vss}
T {hold pair, wide to stop self-oscillation} 1540 320 0 0 0.2 0.2 {}
C {nfet.sym} 2000 260 0 0 {name=N7 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=mp}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=hm}
C {lab_pin.sym} 2020 260 0 1 {name=l48 lab=vss}
T {hold pair, wide to stop self-oscillation} 1940 320 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=mp}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {triode load, about 0.45 V swing} -60 580 0 0 0.2 0.2 {}
C {pfet.sym} 400 520 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 490 0 1 {name=l53 lab=mn}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 550 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 520 0 1 {name=l56 lab=vdd}
T {triode load, about 0.45 V swing} 340 580 0 0 0.2 0.2 {}
C {nfet.sym} 800 520 0 0 {name=N10 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 820 490 0 1 {name=l57 lab=ts}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 820 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l60 lab=vss}
T {latch tail, about 70 uA at tt} 740 580 0 0 0.2 0.2 {}
C {nfet.sym} 1200 520 0 0 {name=N11 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 490 0 1 {name=l61 lab=ss}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 1220 550 0 1 {name=l63 lab=ts}
C {lab_pin.sym} 1220 520 0 1 {name=l64 lab=vss}
T {clock switch, sense side} 1140 580 0 0 0.2 0.2 {}
C {nfet.sym} 1600 520 0 0 {name=N12 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 1620 490 0 1 {name=l65 lab=hs}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=cp}
C {lab_pin.sym} 1620 550 0 1 {name=l67 lab=ts}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=vss}
T {clock switch, hold side 5x wider so both latches hold near the crossing} 1540 580 0 0 0.2 0.2 {}
C {nfet.sym} 2000 520 0 0 {name=N13 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2020 490 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 1980 520 0 0 {name=l70 lab=mp}
C {lab_pin.sym} 2020 550 0 1 {name=l71 lab=ss}
C {lab_pin.sym} 2020 520 0 1 {name=l72 lab=vss}
T {sense pair, small against the hold pair} 1940 580 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=N14 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=sp}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=mn}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=ss}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {sense pair, small against the hold pair} -60 840 0 0 0.2 0.2 {}
C {nfet.sym} 400 780 0 0 {name=N15 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 420 750 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=sp}
C {lab_pin.sym} 420 810 0 1 {name=l79 lab=hs}
C {lab_pin.sym} 420 780 0 1 {name=l80 lab=vss}
T {hold pair, wide to stop self-oscillation} 340 840 0 0 0.2 0.2 {}
C {nfet.sym} 800 780 0 0 {name=N16 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 820 750 0 1 {name=l81 lab=sp}
C {lab_pin.sym} 780 780 0 0 {name=l82 lab=sn}
C {lab_pin.sym} 820 810 0 1 {name=l83 lab=hs}
C {lab_pin.sym} 820 780 0 1 {name=l84 lab=vss}
T {hold pair, wide to stop self-oscillation} 740 840 0 0 0.2 0.2 {}
C {pfet.sym} 1200 780 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 750 0 1 {name=l85 lab=sp}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1220 810 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=l88 lab=vdd}
T {triode load, about 0.45 V swing} 1140 840 0 0 0.2 0.2 {}
C {pfet.sym} 1600 780 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 750 0 1 {name=l89 lab=sn}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1620 810 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 780 0 1 {name=l92 lab=vdd}
T {triode load, about 0.45 V swing} 1540 840 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1040 0 0 {name=N24 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 1010 0 1 {name=l113 lab=cx}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=sp}
C {lab_pin.sym} 1620 1070 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=l116 lab=vdd}
T {inverter on the slave output, whose swing reaches past the inverter threshold} 1540 1100 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1040 0 0 {name=N25 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 1010 0 1 {name=l117 lab=cx}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 lab=sp}
C {lab_pin.sym} 2020 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1040 0 1 {name=l120 lab=vss}
T {inverter on the slave output, whose swing reaches past the inverter threshold} 1940 1100 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=N26 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=cx}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
T {drives the counter clock} -60 1360 0 0 0.2 0.2 {}
C {nfet.sym} 400 1300 0 0 {name=N27 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 1270 0 1 {name=l125 lab=out}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=cx}
C {lab_pin.sym} 420 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l128 lab=vss}
T {drives the counter clock} 340 1360 0 0 0.2 0.2 {}
C {pfet.sym} 2000 780 0 0 {name=N19 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 750 0 1 {name=l93 lab=nbias}
C {lab_pin.sym} 1980 780 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2020 810 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 780 0 1 {name=l96 lab=vdd}
T {bias reference, fully on like the loads, so the swing follows the loads over corners} 1940 840 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=N20 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=nbias}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {bias diode, about 18 uA at tt} -60 1100 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
