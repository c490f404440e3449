v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide by 5 to 9} -400 -440 0 0 0.3 0.3 {}
T {Five inverting TSPC flops shift the state. The first stage of flop 0 computes} -400 -400 0 0 0.3 0.3 {}
T {Q0 = NOR(en.Q1, Q3.(Q2 + s0.Q4), s2.~Q0.Q4) with en = NOR(s1, s2), which has a single} -400 -380 0 0 0.3 0.3 {}
T {cycle of length 5 + nsel from every state. The input nodes a1, a2 and a4 serve as} -400 -360 0 0 0.3 0.3 {}
T {~Q0, Q1 and Q3, so no inverters are needed.} -400 -340 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=en1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nsel1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static decode, minimum size} -60 60 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=en}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nsel2}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=en1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {static decode, minimum size} 340 60 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=en}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nsel1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {static decode, minimum size} 740 60 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=en}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=nsel2}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {static decode, minimum size} 1140 60 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=a0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {feedback term en.Q1, select next to a0 to isolate it when off} 1540 60 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {feedback term en.Q1} 1940 60 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=N7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=a0}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=q2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {feedback term Q3.(Q2+s0.Q4)} -60 320 0 0 0.2 0.2 {}
C {nfet.sym} 400 260 0 0 {name=N8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=a0}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=nsel0}
C {lab_pin.sym} 420 290 0 1 {name=l31 lab=d3}
C {lab_pin.sym} 420 260 0 1 {name=l32 lab=vss}
T {feedback term Q3.(Q2+s0.Q4), select next to a0} 340 320 0 0 0.2 0.2 {}
C {nfet.sym} 800 260 0 0 {name=N9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=d3}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=q4}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 820 260 0 1 {name=l36 lab=vss}
T {feedback term Q3.(Q2+s0.Q4)} 740 320 0 0 0.2 0.2 {}
C {nfet.sym} 1200 260 0 0 {name=N10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=d2}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=a4}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vss}
T {feedback term Q3.(Q2+s0.Q4)} 1140 320 0 0 0.2 0.2 {}
C {nfet.sym} 1600 260 0 0 {name=N11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=a0}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=nsel2}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=d4}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=vss}
T {feedback term s2.~Q0.Q4, select next to a0} 1540 320 0 0 0.2 0.2 {}
C {nfet.sym} 2000 260 0 0 {name=N12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=d4}
C {lab_pin.sym} 1980 260 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=d5}
C {lab_pin.sym} 2020 260 0 1 {name=l48 lab=vss}
T {feedback term s2.~Q0.Q4} 1940 320 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=N13 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=d5}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=q4}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {feedback term s2.~Q0.Q4} -60 580 0 0 0.2 0.2 {}
C {pfet.sym} 400 520 0 0 {name=N14 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 490 0 1 {name=l53 lab=u1}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=nsel2}
C {lab_pin.sym} 420 550 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 520 0 1 {name=l56 lab=vdd}
T {dual of s2.~Q0.Q4, wider for the five-high stack} 340 580 0 0 0.2 0.2 {}
C {pfet.sym} 800 520 0 0 {name=N15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 490 0 1 {name=l57 lab=u1}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=a1}
C {lab_pin.sym} 820 550 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 520 0 1 {name=l60 lab=vdd}
T {dual of s2.~Q0.Q4, wider for the five-high stack} 740 580 0 0 0.2 0.2 {}
C {pfet.sym} 1200 520 0 0 {name=N16 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 490 0 1 {name=l61 lab=u1}
C {lab_pin.sym} 1180 520 0 0 {name=l62 lab=q4}
C {lab_pin.sym} 1220 550 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 520 0 1 {name=l64 lab=vdd}
T {dual of s2.~Q0.Q4, wider for the five-high stack} 1140 580 0 0 0.2 0.2 {}
C {pfet.sym} 1600 520 0 0 {name=N17 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 490 0 1 {name=l65 lab=u2}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=a4}
C {lab_pin.sym} 1620 550 0 1 {name=l67 lab=u1}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=vdd}
T {dual of Q3.(Q2+s0.Q4)} 1540 580 0 0 0.2 0.2 {}
C {pfet.sym} 2000 520 0 0 {name=N18 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2020 490 0 1 {name=l69 lab=u3}
C {lab_pin.sym} 1980 520 0 0 {name=l70 lab=q2}
C {lab_pin.sym} 2020 550 0 1 {name=l71 lab=u1}
C {lab_pin.sym} 2020 520 0 1 {name=l72 lab=vdd}
T {dual of Q3.(Q2+s0.Q4)} 1940 580 0 0 0.2 0.2 {}
C {pfet.sym} 0 780 0 0 {name=N19 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=u2}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=nsel0}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=u3}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
T {dual of Q3.(Q2+s0.Q4)} -60 840 0 0 0.2 0.2 {}
C {pfet.sym} 400 780 0 0 {name=N20 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 750 0 1 {name=l77 lab=u2}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=q4}
C {lab_pin.sym} 420 810 0 1 {name=l79 lab=u3}
C {lab_pin.sym} 420 780 0 1 {name=l80 lab=vdd}
T {dual of Q3.(Q2+s0.Q4)} 340 840 0 0 0.2 0.2 {}
C {pfet.sym} 800 780 0 0 {name=N21 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 750 0 1 {name=l81 lab=u4}
C {lab_pin.sym} 780 780 0 0 {name=l82 lab=en}
C {lab_pin.sym} 820 810 0 1 {name=l83 lab=u2}
C {lab_pin.sym} 820 780 0 1 {name=l84 lab=vdd}
T {dual of en.Q1} 740 840 0 0 0.2 0.2 {}
C {pfet.sym} 1200 780 0 0 {name=N22 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 750 0 1 {name=l85 lab=u4}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=a2}
C {lab_pin.sym} 1220 810 0 1 {name=l87 lab=u2}
C {lab_pin.sym} 1220 780 0 1 {name=l88 lab=vdd}
T {dual of en.Q1} 1140 840 0 0 0.2 0.2 {}
C {pfet.sym} 1600 780 0 0 {name=N23 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 750 0 1 {name=l89 lab=a0}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=in}
C {lab_pin.sym} 1620 810 0 1 {name=l91 lab=u4}
C {lab_pin.sym} 1620 780 0 1 {name=l92 lab=vdd}
T {clock next to the output node} 1540 840 0 0 0.2 0.2 {}
C {pfet.sym} 2000 780 0 0 {name=N24 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 750 0 1 {name=l93 lab=b0}
C {lab_pin.sym} 1980 780 0 0 {name=l94 lab=in}
C {lab_pin.sym} 2020 810 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 780 0 1 {name=l96 lab=vdd}
T {precharge} 1940 840 0 0 0.2 0.2 {}
C {nfet.sym} 0 1040 0 0 {name=N25 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=b0}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=a0}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=k0}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {evaluate, rvt so the precharged node holds at hot ff corner} -60 1100 0 0 0.2 0.2 {}
C {nfet.sym} 400 1040 0 0 {name=N26 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 1010 0 1 {name=l101 lab=k0}
C {lab_pin.sym} 380 1040 0 0 {name=l102 lab=in}
C {lab_pin.sym} 420 1070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1040 0 1 {name=l104 lab=vss}
T {evaluate, wider to beat the hold race} 340 1100 0 0 0.2 0.2 {}
C {pfet.sym} 800 1040 0 0 {name=N27 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1010 0 1 {name=l105 lab=q0}
C {lab_pin.sym} 780 1040 0 0 {name=l106 lab=b0}
C {lab_pin.sym} 820 1070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 1040 0 1 {name=l108 lab=vdd}
T {output stage} 740 1100 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1040 0 0 {name=N28 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 1010 0 1 {name=l109 lab=q0}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 lab=in}
C {lab_pin.sym} 1220 1070 0 1 {name=l111 lab=j0}
C {lab_pin.sym} 1220 1040 0 1 {name=l112 lab=vss}
T {output stage} 1140 1100 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1040 0 0 {name=N29 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 1010 0 1 {name=l113 lab=j0}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=b0}
C {lab_pin.sym} 1620 1070 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=l116 lab=vss}
T {output stage} 1540 1100 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1040 0 0 {name=N30 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 1010 0 1 {name=l117 lab=m1}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 lab=q0}
C {lab_pin.sym} 2020 1070 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 1040 0 1 {name=l120 lab=vdd}
T {input stage} 1940 1100 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=N31 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=a1}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=in}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=m1}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
T {input stage} -60 1360 0 0 0.2 0.2 {}
C {nfet.sym} 400 1300 0 0 {name=N32 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 1270 0 1 {name=l125 lab=a1}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=q0}
C {lab_pin.sym} 420 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l128 lab=vss}
T {input stage} 340 1360 0 0 0.2 0.2 {}
C {pfet.sym} 800 1300 0 0 {name=N33 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1270 0 1 {name=l129 lab=b1}
C {lab_pin.sym} 780 1300 0 0 {name=l130 lab=in}
C {lab_pin.sym} 820 1330 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l132 lab=vdd}
T {precharge} 740 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1300 0 0 {name=N34 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1270 0 1 {name=l133 lab=b1}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 lab=a1}
C {lab_pin.sym} 1220 1330 0 1 {name=l135 lab=k1}
C {lab_pin.sym} 1220 1300 0 1 {name=l136 lab=vss}
T {evaluate, rvt so the precharged node holds at hot ff corner} 1140 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1300 0 0 {name=N35 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 1270 0 1 {name=l137 lab=k1}
C {lab_pin.sym} 1580 1300 0 0 {name=l138 lab=in}
C {lab_pin.sym} 1620 1330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l140 lab=vss}
T {evaluate, wider to beat the hold race} 1540 1360 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1300 0 0 {name=N36 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 1270 0 1 {name=l141 lab=q1}
C {lab_pin.sym} 1980 1300 0 0 {name=l142 lab=b1}
C {lab_pin.sym} 2020 1330 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 1300 0 1 {name=l144 lab=vdd}
T {output stage} 1940 1360 0 0 0.2 0.2 {}
C {nfet.sym} 0 1560 0 0 {name=N37 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=q1}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=in}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=j1}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=vss}
T {output stage} -60 1620 0 0 0.2 0.2 {}
C {nfet.sym} 400 1560 0 0 {name=N38 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 1530 0 1 {name=l149 lab=j1}
C {lab_pin.sym} 380 1560 0 0 {name=l150 lab=b1}
C {lab_pin.sym} 420 1590 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 420 1560 0 1 {name=l152 lab=vss}
T {output stage} 340 1620 0 0 0.2 0.2 {}
C {pfet.sym} 800 1560 0 0 {name=N39 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1530 0 1 {name=l153 lab=m2}
C {lab_pin.sym} 780 1560 0 0 {name=l154 lab=q1}
C {lab_pin.sym} 820 1590 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 820 1560 0 1 {name=l156 lab=vdd}
T {input stage} 740 1620 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1560 0 0 {name=N40 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 1530 0 1 {name=l157 lab=a2}
C {lab_pin.sym} 1180 1560 0 0 {name=l158 lab=in}
C {lab_pin.sym} 1220 1590 0 1 {name=l159 lab=m2}
C {lab_pin.sym} 1220 1560 0 1 {name=l160 lab=vdd}
T {input stage} 1140 1620 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1560 0 0 {name=N41 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 1530 0 1 {name=l161 lab=a2}
C {lab_pin.sym} 1580 1560 0 0 {name=l162 lab=q1}
C {lab_pin.sym} 1620 1590 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1620 1560 0 1 {name=l164 lab=vss}
T {input stage} 1540 1620 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1560 0 0 {name=N42 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 1530 0 1 {name=l165 lab=b2}
C {lab_pin.sym} 1980 1560 0 0 {name=l166 lab=in}
C {lab_pin.sym} 2020 1590 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2020 1560 0 1 {name=l168 lab=vdd}
T {precharge} 1940 1620 0 0 0.2 0.2 {}
C {nfet.sym} 0 1820 0 0 {name=N43 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1790 0 1 {name=l169 lab=b2}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=a2}
C {lab_pin.sym} 20 1850 0 1 {name=l171 lab=k2}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=vss}
T {evaluate, rvt so the precharged node holds at hot ff corner} -60 1880 0 0 0.2 0.2 {}
C {nfet.sym} 400 1820 0 0 {name=N44 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 1790 0 1 {name=l173 lab=k2}
C {lab_pin.sym} 380 1820 0 0 {name=l174 lab=in}
C {lab_pin.sym} 420 1850 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l176 lab=vss}
T {evaluate, wider to beat the hold race} 340 1880 0 0 0.2 0.2 {}
C {pfet.sym} 800 1820 0 0 {name=N45 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 1790 0 1 {name=l177 lab=q2}
C {lab_pin.sym} 780 1820 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 820 1850 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 820 1820 0 1 {name=l180 lab=vdd}
T {output stage} 740 1880 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1820 0 0 {name=N46 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 1790 0 1 {name=l181 lab=q2}
C {lab_pin.sym} 1180 1820 0 0 {name=l182 lab=in}
C {lab_pin.sym} 1220 1850 0 1 {name=l183 lab=j2}
C {lab_pin.sym} 1220 1820 0 1 {name=l184 lab=vss}
T {output stage} 1140 1880 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1820 0 0 {name=N47 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 1790 0 1 {name=l185 lab=j2}
C {lab_pin.sym} 1580 1820 0 0 {name=l186 lab=b2}
C {lab_pin.sym} 1620 1850 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1620 1820 0 1 {name=l188 lab=vss}
T {output stage} 1540 1880 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1820 0 0 {name=N48 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 1790 0 1 {name=l189 lab=m3}
C {lab_pin.sym} 1980 1820 0 0 {name=l190 lab=q2}
C {lab_pin.sym} 2020 1850 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2020 1820 0 1 {name=l192 lab=vdd}
T {input stage} 1940 1880 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=N49 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2050 0 1 {name=l193 lab=a3}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=in}
C {lab_pin.sym} 20 2110 0 1 {name=l195 lab=m3}
C {lab_pin.sym} 20 2080 0 1 {name=l196 lab=vdd}
T {input stage} -60 2140 0 0 0.2 0.2 {}
C {nfet.sym} 400 2080 0 0 {name=N50 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 2050 0 1 {name=l197 lab=a3}
C {lab_pin.sym} 380 2080 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 420 2110 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 420 2080 0 1 {name=l200 lab=vss}
T {input stage} 340 2140 0 0 0.2 0.2 {}
C {pfet.sym} 800 2080 0 0 {name=N51 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 2050 0 1 {name=l201 lab=b3}
C {lab_pin.sym} 780 2080 0 0 {name=l202 lab=in}
C {lab_pin.sym} 820 2110 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 2080 0 1 {name=l204 lab=vdd}
T {precharge} 740 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2080 0 0 {name=N52 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 2050 0 1 {name=l205 lab=b3}
C {lab_pin.sym} 1180 2080 0 0 {name=l206 lab=a3}
C {lab_pin.sym} 1220 2110 0 1 {name=l207 lab=k3}
C {lab_pin.sym} 1220 2080 0 1 {name=l208 lab=vss}
T {evaluate, rvt so the precharged node holds at hot ff corner} 1140 2140 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2080 0 0 {name=N53 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 2050 0 1 {name=l209 lab=k3}
C {lab_pin.sym} 1580 2080 0 0 {name=l210 lab=in}
C {lab_pin.sym} 1620 2110 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1620 2080 0 1 {name=l212 lab=vss}
T {evaluate, wider to beat the hold race} 1540 2140 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2080 0 0 {name=N54 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 2050 0 1 {name=l213 lab=q3}
C {lab_pin.sym} 1980 2080 0 0 {name=l214 lab=b3}
C {lab_pin.sym} 2020 2110 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2020 2080 0 1 {name=l216 lab=vdd}
T {output stage} 1940 2140 0 0 0.2 0.2 {}
C {nfet.sym} 0 2340 0 0 {name=N55 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2310 0 1 {name=l217 lab=q3}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=in}
C {lab_pin.sym} 20 2370 0 1 {name=l219 lab=j3}
C {lab_pin.sym} 20 2340 0 1 {name=l220 lab=vss}
T {output stage} -60 2400 0 0 0.2 0.2 {}
C {nfet.sym} 400 2340 0 0 {name=N56 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 420 2310 0 1 {name=l221 lab=j3}
C {lab_pin.sym} 380 2340 0 0 {name=l222 lab=b3}
C {lab_pin.sym} 420 2370 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 420 2340 0 1 {name=l224 lab=vss}
T {output stage} 340 2400 0 0 0.2 0.2 {}
C {pfet.sym} 800 2340 0 0 {name=N57 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 2310 0 1 {name=l225 lab=m4}
C {lab_pin.sym} 780 2340 0 0 {name=l226 lab=q3}
C {lab_pin.sym} 820 2370 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 820 2340 0 1 {name=l228 lab=vdd}
T {input stage} 740 2400 0 0 0.2 0.2 {}
C {pfet.sym} 1200 2340 0 0 {name=N58 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 2310 0 1 {name=l229 lab=a4}
C {lab_pin.sym} 1180 2340 0 0 {name=l230 lab=in}
C {lab_pin.sym} 1220 2370 0 1 {name=l231 lab=m4}
C {lab_pin.sym} 1220 2340 0 1 {name=l232 lab=vdd}
T {input stage} 1140 2400 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2340 0 0 {name=N59 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 2310 0 1 {name=l233 lab=a4}
C {lab_pin.sym} 1580 2340 0 0 {name=l234 lab=q3}
C {lab_pin.sym} 1620 2370 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1620 2340 0 1 {name=l236 lab=vss}
T {input stage} 1540 2400 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2340 0 0 {name=N60 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2020 2310 0 1 {name=l237 lab=b4}
C {lab_pin.sym} 1980 2340 0 0 {name=l238 lab=in}
C {lab_pin.sym} 2020 2370 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2020 2340 0 1 {name=l240 lab=vdd}
T {precharge} 1940 2400 0 0 0.2 0.2 {}
C {nfet.sym} 0 2600 0 0 {name=N61 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2570 0 1 {name=l241 lab=b4}
C {lab_pin.sym} -20 2600 0 0 {name=l242 lab=a4}
C {lab_pin.sym} 20 2630 0 1 {name=l243 lab=k4}
C {lab_pin.sym} 20 2600 0 1 {name=l244 lab=vss}
T {evaluate, rvt so the precharged node holds at hot ff corner} -60 2660 0 0 0.2 0.2 {}
C {nfet.sym} 400 2600 0 0 {name=N62 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 2570 0 1 {name=l245 lab=k4}
C {lab_pin.sym} 380 2600 0 0 {name=l246 lab=in}
C {lab_pin.sym} 420 2630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 420 2600 0 1 {name=l248 lab=vss}
T {evaluate, wider to beat the hold race} 340 2660 0 0 0.2 0.2 {}
C {pfet.sym} 800 2600 0 0 {name=N63 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 2570 0 1 {name=l249 lab=q4}
C {lab_pin.sym} 780 2600 0 0 {name=l250 lab=b4}
C {lab_pin.sym} 820 2630 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 820 2600 0 1 {name=l252 lab=vdd}
T {output stage} 740 2660 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2600 0 0 {name=N64 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 2570 0 1 {name=l253 lab=q4}
C {lab_pin.sym} 1180 2600 0 0 {name=l254 lab=in}
C {lab_pin.sym} 1220 2630 0 1 {name=l255 lab=j4}
C {lab_pin.sym} 1220 2600 0 1 {name=l256 lab=vss}
T {output stage} 1140 2660 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2600 0 0 {name=N65 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 2570 0 1 {name=l257 lab=j4}
C {lab_pin.sym} 1580 2600 0 0 {name=l258 lab=b4}
C {lab_pin.sym} 1620 2630 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1620 2600 0 1 {name=l260 lab=vss}
T {output stage} 1540 2660 0 0 0.2 0.2 {}
C {pfet.sym} 2000 2600 0 0 {name=N66 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2020 2570 0 1 {name=l261 lab=out}
C {lab_pin.sym} 1980 2600 0 0 {name=l262 lab=q3}
C {lab_pin.sym} 2020 2630 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2020 2600 0 1 {name=l264 lab=vdd}
T {drives the PFD clock} 1940 2660 0 0 0.2 0.2 {}
C {nfet.sym} 0 2860 0 0 {name=N67 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2830 0 1 {name=l265 lab=out}
C {lab_pin.sym} -20 2860 0 0 {name=l266 lab=q3}
C {lab_pin.sym} 20 2890 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l268 lab=vss}
T {drives the PFD clock} -60 2920 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=nsel0}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=nsel1}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=nsel2}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
