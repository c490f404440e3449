v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {symmetric load} 0 -10 0 0 0.35 0.35 {}
C {pfet.sym} 100 90 0 0 {name=Nld1 model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 60 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {diode half, 1.5 Ib of band 0 at the load density} 260 80 0 0 0.2 0.2 {}
C {pfet.sym} 1000 90 0 0 {name=Nlb1 model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 1020 60 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 980 90 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 1020 120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1020 90 0 1 {name=l8 lab=vdd}
T {bias half; band slices on vbp1 and vbp2 follow the band current} 1160 80 0 0 0.2 0.2 {}
C {pfet.sym} 100 200 0 0 {name=Nld2 model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=vdd}
T {diode half, 1.5 Ib of band 0 at the load density} 260 190 0 0 0.2 0.2 {}
C {pfet.sym} 1000 200 0 0 {name=Nlb2 model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 1020 170 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 980 200 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1020 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l16 lab=vdd}
T {bias half; band slices on vbp1 and vbp2 follow the band current} 1160 190 0 0 0.2 0.2 {}
T {fast pair} 0 260 0 0 0.35 0.35 {}
C {nfet.sym} 100 360 0 0 {name=Nf1 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 80 360 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 120 390 0 1 {name=l19 lab=csf}
C {lab_pin.sym} 120 360 0 1 {name=l20 lab=vss}
T {the full swing switches it fully at 80 fins, which keep the output capacitance and noise low} 260 350 0 0 0.2 0.2 {}
C {nfet.sym} 1000 360 0 0 {name=Nf2 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1020 330 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 980 360 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1020 390 0 1 {name=l23 lab=csf}
C {lab_pin.sym} 1020 360 0 1 {name=l24 lab=vss}
T {the full swing switches it fully at 80 fins, which keep the output capacitance and noise low} 1160 350 0 0 0.2 0.2 {}
C {nfet.sym} 100 470 0 0 {name=Ntf model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 120 440 0 1 {name=l25 lab=csf}
C {lab_pin.sym} 80 470 0 0 {name=l26 lab=vbn_fast}
C {lab_pin.sym} 120 500 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 470 0 1 {name=l28 lab=vss}
T {1:1 with the fast diode, 2x length for flicker noise} 260 460 0 0 0.2 0.2 {}
T {constant-delay buffer} 0 580 0 0 0.35 0.35 {}
C {nfet.sym} 100 680 0 0 {name=Nc1 model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 650 0 1 {name=l29 lab=bufn}
C {lab_pin.sym} 80 680 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 120 710 0 1 {name=l31 lab=csc}
C {lab_pin.sym} 120 680 0 1 {name=l32 lab=vss}
T {half of a stage pair, switched fully by the stage swing} 260 670 0 0 0.2 0.2 {}
C {nfet.sym} 1000 680 0 0 {name=Nc2 model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 1020 650 0 1 {name=l33 lab=bufp}
C {lab_pin.sym} 980 680 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1020 710 0 1 {name=l35 lab=csc}
C {lab_pin.sym} 1020 680 0 1 {name=l36 lab=vss}
T {half of a stage pair, switched fully by the stage swing} 1160 670 0 0 0.2 0.2 {}
C {nfet.sym} 100 790 0 0 {name=Ntc model=nmos_slvt l=40n nfin=60}
C {lab_pin.sym} 120 760 0 1 {name=l37 lab=csc}
C {lab_pin.sym} 80 790 0 0 {name=l38 lab=vbn_cons}
C {lab_pin.sym} 120 820 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 790 0 1 {name=l40 lab=vss}
T {0.75 Ib (Ndcons carries 0.5 Ib on 40 fins), the load density, so the buffer reaches the full swing} 260 780 0 0 0.2 0.2 {}
C {pfet.sym} 1000 790 0 0 {name=Nbd1 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 760 0 1 {name=l41 lab=bufp}
C {lab_pin.sym} 980 790 0 0 {name=l42 lab=bufp}
C {lab_pin.sym} 1020 820 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 790 0 1 {name=l44 lab=vdd}
T {half of the stage load} 1160 780 0 0 0.2 0.2 {}
C {pfet.sym} 100 900 0 0 {name=Nbb1 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 120 870 0 1 {name=l45 lab=bufp}
C {lab_pin.sym} 80 900 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 120 930 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 120 900 0 1 {name=l48 lab=vdd}
T {half of the stage load} 260 890 0 0 0.2 0.2 {}
C {pfet.sym} 1000 900 0 0 {name=Nbd2 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 870 0 1 {name=l49 lab=bufn}
C {lab_pin.sym} 980 900 0 0 {name=l50 lab=bufn}
C {lab_pin.sym} 1020 930 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l52 lab=vdd}
T {half of the stage load} 1160 890 0 0 0.2 0.2 {}
C {pfet.sym} 100 1010 0 0 {name=Nbb2 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 120 980 0 1 {name=l53 lab=bufn}
C {lab_pin.sym} 80 1010 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 120 1040 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 120 1010 0 1 {name=l56 lab=vdd}
T {half of the stage load} 260 1000 0 0 0.2 0.2 {}
T {slow pair} 0 1120 0 0 0.35 0.35 {}
C {nfet.sym} 100 1220 0 0 {name=Ns1 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 120 1190 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 80 1220 0 0 {name=l58 lab=bufp}
C {lab_pin.sym} 120 1250 0 1 {name=l59 lab=css}
C {lab_pin.sym} 120 1220 0 1 {name=l60 lab=vss}
T {the buffer's full swing switches it fully at 80 fins, which load the buffer less} 260 1210 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1220 0 0 {name=Ns2 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1020 1190 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 980 1220 0 0 {name=l62 lab=bufn}
C {lab_pin.sym} 1020 1250 0 1 {name=l63 lab=css}
C {lab_pin.sym} 1020 1220 0 1 {name=l64 lab=vss}
T {the buffer's full swing switches it fully at 80 fins, which load the buffer less} 1160 1210 0 0 0.2 0.2 {}
C {nfet.sym} 100 1330 0 0 {name=Nts model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 120 1300 0 1 {name=l65 lab=css}
C {lab_pin.sym} 80 1330 0 0 {name=l66 lab=vbn_slow}
C {lab_pin.sym} 120 1360 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 1330 0 1 {name=l68 lab=vss}
T {1:1 with the slow diode} 260 1320 0 0 0.2 0.2 {}
T {gate-capacitance loads} 0 1440 0 0 0.35 0.35 {}
C {pfet.sym} 100 1540 0 0 {name=Nk1 model=pmos_rvt l=40n nfin=330}
C {lab_pin.sym} 120 1510 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 80 1540 0 0 {name=l1002 lab=outp}
C {lab_pin.sym} 120 1570 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 120 1540 0 1 {name=l1004 lab=vdd}
T {high-Vt PMOS from vdd; its rise in capacitance hot offsets the faster stage; 330 fins put the bands back where they were before the ring was scaled, because the tap and wire loads no longer slow it} 260 1530 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1540 0 0 {name=Nk2 model=pmos_rvt l=40n nfin=330}
C {lab_pin.sym} 1020 1510 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 980 1540 0 0 {name=l1006 lab=outn}
C {lab_pin.sym} 1020 1570 0 1 {name=l1007 lab=vdd}
C {lab_pin.sym} 1020 1540 0 1 {name=l1008 lab=vdd}
T {high-Vt PMOS from vdd; its rise in capacitance hot offsets the faster stage; 330 fins put the bands back where they were before the ring was scaled, because the tap and wire loads no longer slow it} 1160 1530 0 0 0.2 0.2 {}
C {nfet.sym} 100 1650 0 0 {name=Nk3 model=nmos_slvt l=40n nfin=440}
C {lab_pin.sym} 120 1620 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 80 1650 0 0 {name=l78 lab=bufp}
C {lab_pin.sym} 120 1680 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 120 1650 0 1 {name=l80 lab=vss}
T {buffer load, flat over temperature; sets the slow path delay and with it each band's span, which 440 fins keep with the output load at 330} 260 1640 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1650 0 0 {name=Nk4 model=nmos_slvt l=40n nfin=440}
C {lab_pin.sym} 1020 1620 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 980 1650 0 0 {name=l82 lab=bufn}
C {lab_pin.sym} 1020 1680 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 1650 0 1 {name=l84 lab=vss}
T {buffer load, flat over temperature; sets the slow path delay and with it each band's span, which 440 fins keep with the output load at 330} 1160 1640 0 0 0.2 0.2 {}
T {load slices, bias halves switched with band1 and band2} 0 1760 0 0 0.35 0.35 {}
C {pfet.sym} 100 1850 0 0 {name=Nla1 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 120 1820 0 1 {name=l1009 lab=outp}
C {lab_pin.sym} 80 1850 0 0 {name=l1010 lab=vbp1}
C {lab_pin.sym} 120 1880 0 1 {name=l1011 lab=vdd}
C {lab_pin.sym} 120 1850 0 1 {name=l1012 lab=vdd}
T {keeps the load density near band 0 when band1 is set} 260 1840 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1850 0 0 {name=Nla2 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 1820 0 1 {name=l1013 lab=outn}
C {lab_pin.sym} 980 1850 0 0 {name=l1014 lab=vbp1}
C {lab_pin.sym} 1020 1880 0 1 {name=l1015 lab=vdd}
C {lab_pin.sym} 1020 1850 0 1 {name=l1016 lab=vdd}
T {keeps the load density near band 0 when band1 is set} 1160 1840 0 0 0.2 0.2 {}
C {pfet.sym} 100 1960 0 0 {name=Nlc1 model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 1930 0 1 {name=l1017 lab=outp}
C {lab_pin.sym} 80 1960 0 0 {name=l1018 lab=vbp2}
C {lab_pin.sym} 120 1990 0 1 {name=l1019 lab=vdd}
C {lab_pin.sym} 120 1960 0 1 {name=l1020 lab=vdd}
T {keeps the load density near band 0 when band2 is set} 260 1950 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1960 0 0 {name=Nlc2 model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 1020 1930 0 1 {name=l1021 lab=outn}
C {lab_pin.sym} 980 1960 0 0 {name=l1022 lab=vbp2}
C {lab_pin.sym} 1020 1990 0 1 {name=l1023 lab=vdd}
C {lab_pin.sym} 1020 1960 0 1 {name=l1024 lab=vdd}
T {keeps the load density near band 0 when band2 is set} 1160 1950 0 0 0.2 0.2 {}
C {pfet.sym} 100 2070 0 0 {name=Nba1 model=pmos_slvt l=40n nfin=10}
C {lab_pin.sym} 120 2040 0 1 {name=l1025 lab=bufp}
C {lab_pin.sym} 80 2070 0 0 {name=l1026 lab=vbp1}
C {lab_pin.sym} 120 2100 0 1 {name=l1027 lab=vdd}
C {lab_pin.sym} 120 2070 0 1 {name=l1028 lab=vdd}
T {keeps the load density near band 0 when band1 is set} 260 2060 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2070 0 0 {name=Nba2 model=pmos_slvt l=40n nfin=10}
C {lab_pin.sym} 1020 2040 0 1 {name=l1029 lab=bufn}
C {lab_pin.sym} 980 2070 0 0 {name=l1030 lab=vbp1}
C {lab_pin.sym} 1020 2100 0 1 {name=l1031 lab=vdd}
C {lab_pin.sym} 1020 2070 0 1 {name=l1032 lab=vdd}
T {keeps the load density near band 0 when band1 is set} 1160 2060 0 0 0.2 0.2 {}
C {pfet.sym} 100 2180 0 0 {name=Nbc1 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 120 2150 0 1 {name=l1033 lab=bufp}
C {lab_pin.sym} 80 2180 0 0 {name=l1034 lab=vbp2}
C {lab_pin.sym} 120 2210 0 1 {name=l1035 lab=vdd}
C {lab_pin.sym} 120 2180 0 1 {name=l1036 lab=vdd}
T {keeps the load density near band 0 when band2 is set} 260 2170 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2180 0 0 {name=Nbc2 model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 2150 0 1 {name=l1037 lab=bufn}
C {lab_pin.sym} 980 2180 0 0 {name=l1038 lab=vbp2}
C {lab_pin.sym} 1020 2210 0 1 {name=l1039 lab=vdd}
C {lab_pin.sym} 1020 2180 0 1 {name=l1040 lab=vdd}
T {keeps the load density near band 0 when band2 is set} 1160 2170 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 20 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 40 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 80 0 0 {name=p5 lab=vbn_fast}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vbn_slow}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vbn_cons}
C {iopin.sym} -300 140 0 0 {name=p8 lab=vbp}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vbp1}
C {iopin.sym} -300 220 0 0 {name=p12 lab=vbp2}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p10 lab=vss}
