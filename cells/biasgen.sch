v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit current reference} 0 -10 0 0 0.35 0.35 {}
C {pfet.sym} 100 90 0 0 {name=Npa model=pmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 60 0 1 {name=l1001 lab=kick}
C {lab_pin.sym} 80 90 0 0 {name=l1002 lab=vlowref}
C {lab_pin.sym} 120 120 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l1004 lab=vdd}
T {its gate drop at 4 Iu is the swing, 40 fins at the load density} 260 80 0 0 0.2 0.2 {}
C {pfet.sym} 1000 90 0 0 {name=Npb model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 1020 60 0 1 {name=l1005 lab=sense}
C {lab_pin.sym} 980 90 0 0 {name=l1006 lab=kick}
C {lab_pin.sym} 1020 120 0 1 {name=l1007 lab=vlowref}
C {lab_pin.sym} 1020 90 0 1 {name=l1008 lab=vdd}
T {passes the resistor current 4 Iu into the sense diode} 1160 80 0 0 0.2 0.2 {}
C {resistor.sym} 100 200 0 0 {name=Rref
value=\{rscale*1.575k\}}
C {lab_pin.sym} 100 170 0 1 {name=l1009 lab=vdd}
C {lab_pin.sym} 100 230 0 1 {name=l1010 lab=vlowref}
T {4 Iu = swing / Rref, Iu about 53 uA at tt; 4 Iu quarters the band mirror ratio and with it the reference noise in Ib; ideal, the kit has no resistor} 260 190 0 0 0.2 0.2 {}
C {nfet.sym} 1000 200 0 0 {name=Nsd model=nmos_slvt l=40n nfin=120}
C {lab_pin.sym} 1020 170 0 1 {name=l1011 lab=sense}
C {lab_pin.sym} 980 200 0 0 {name=l1012 lab=sense}
C {lab_pin.sym} 1020 230 0 1 {name=l1013 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l1014 lab=vss}
T {sense diode, Iu/30 a fin, 120 fins at 4 Iu} 1160 190 0 0 0.2 0.2 {}
C {nfet.sym} 100 310 0 0 {name=Nua model=nmos_slvt l=40n nfin=120}
C {lab_pin.sym} 120 280 0 1 {name=l1015 lab=kick}
C {lab_pin.sym} 80 310 0 0 {name=l1016 lab=sense}
C {lab_pin.sym} 120 340 0 1 {name=l1017 lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l1018 lab=vss}
T {returns 4 Iu to Npa, so the loop settles where Npa carries 4 Iu} 260 300 0 0 0.2 0.2 {}
T {band current, base and seven thermometer slices} 0 420 0 0 0.35 0.35 {}
C {nfet.sym} 100 520 0 0 {name=Nbase model=nmos_slvt l=40n nfin=160}
C {lab_pin.sym} 120 490 0 1 {name=l19 lab=ib}
C {lab_pin.sym} 80 520 0 0 {name=l20 lab=sense}
C {lab_pin.sym} 120 550 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=l22 lab=vss}
T {160 fins of Iu/30 give band 0} 260 510 0 0 0.2 0.2 {}
C {nfet.sym} 1000 520 0 0 {name=Ns0 model=nmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 490 0 1 {name=l23 lab=s0}
C {lab_pin.sym} 980 520 0 0 {name=l24 lab=sense}
C {lab_pin.sym} 1020 550 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l26 lab=vss}
T {band slice at Iu/30 per fin, fins set from the measured frequency steps} 1160 510 0 0 0.2 0.2 {}
C {nfet.sym} 100 630 0 0 {name=Nw0a model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 120 600 0 1 {name=l27 lab=ib}
C {lab_pin.sym} 80 630 0 0 {name=l28 lab=band0}
C {lab_pin.sym} 120 660 0 1 {name=l29 lab=s0}
C {lab_pin.sym} 120 630 0 1 {name=l30 lab=vss}
T {slice switch, low density keeps its drop small} 260 620 0 0 0.2 0.2 {}
C {nfet.sym} 1000 630 0 0 {name=Nw0b model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1020 600 0 1 {name=l31 lab=ib}
C {lab_pin.sym} 980 630 0 0 {name=l32 lab=band1}
C {lab_pin.sym} 1020 660 0 1 {name=l33 lab=s0}
C {lab_pin.sym} 1020 630 0 1 {name=l34 lab=vss}
T {slice switch, low density keeps its drop small} 1160 620 0 0 0.2 0.2 {}
C {nfet.sym} 100 740 0 0 {name=Nw0c model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 120 710 0 1 {name=l35 lab=ib}
C {lab_pin.sym} 80 740 0 0 {name=l36 lab=band2}
C {lab_pin.sym} 120 770 0 1 {name=l37 lab=s0}
C {lab_pin.sym} 120 740 0 1 {name=l38 lab=vss}
T {slice switch, low density keeps its drop small} 260 730 0 0 0.2 0.2 {}
C {nfet.sym} 1000 740 0 0 {name=Ns1 model=nmos_slvt l=40n nfin=10}
C {lab_pin.sym} 1020 710 0 1 {name=l39 lab=s1}
C {lab_pin.sym} 980 740 0 0 {name=l40 lab=sense}
C {lab_pin.sym} 1020 770 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1020 740 0 1 {name=l42 lab=vss}
T {the smallest slice, because band 2 also turns the band1 load slice on, which speeds the ring by itself} 1160 730 0 0 0.2 0.2 {}
C {nfet.sym} 100 850 0 0 {name=Nw1a model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 120 820 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 80 850 0 0 {name=l44 lab=band1}
C {lab_pin.sym} 120 880 0 1 {name=l45 lab=s1}
C {lab_pin.sym} 120 850 0 1 {name=l46 lab=vss}
T {slice switch, low density keeps its drop small} 260 840 0 0 0.2 0.2 {}
C {nfet.sym} 1000 850 0 0 {name=Nw1b model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1020 820 0 1 {name=l47 lab=ib}
C {lab_pin.sym} 980 850 0 0 {name=l48 lab=band2}
C {lab_pin.sym} 1020 880 0 1 {name=l49 lab=s1}
C {lab_pin.sym} 1020 850 0 1 {name=l50 lab=vss}
T {slice switch, low density keeps its drop small} 1160 840 0 0 0.2 0.2 {}
C {nfet.sym} 100 960 0 0 {name=Ns2 model=nmos_slvt l=40n nfin=30}
C {lab_pin.sym} 120 930 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 80 960 0 0 {name=l52 lab=sense}
C {lab_pin.sym} 120 990 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l54 lab=vss}
T {band slice at Iu/30 per fin, fins set from the measured frequency steps} 260 950 0 0 0.2 0.2 {}
C {nfet.sym} 1000 960 0 0 {name=Nw2a model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1020 930 0 1 {name=l55 lab=ib}
C {lab_pin.sym} 980 960 0 0 {name=l56 lab=band2}
C {lab_pin.sym} 1020 990 0 1 {name=l57 lab=s2}
C {lab_pin.sym} 1020 960 0 1 {name=l58 lab=vss}
T {slice switch, low density keeps its drop small} 1160 950 0 0 0.2 0.2 {}
C {nfet.sym} 100 1070 0 0 {name=Nw2b model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 120 1040 0 1 {name=l59 lab=ib}
C {lab_pin.sym} 80 1070 0 0 {name=l60 lab=band1}
C {lab_pin.sym} 120 1100 0 1 {name=l61 lab=w2}
C {lab_pin.sym} 120 1070 0 1 {name=l62 lab=vss}
T {slice switch, low density keeps its drop small} 260 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1070 0 0 {name=Nw2c model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 1020 1040 0 1 {name=l63 lab=w2}
C {lab_pin.sym} 980 1070 0 0 {name=l64 lab=band0}
C {lab_pin.sym} 1020 1100 0 1 {name=l65 lab=s2}
C {lab_pin.sym} 1020 1070 0 1 {name=l66 lab=vss}
T {slice switch, low density keeps its drop small} 1160 1060 0 0 0.2 0.2 {}
C {nfet.sym} 100 1180 0 0 {name=Ns3 model=nmos_slvt l=40n nfin=30}
C {lab_pin.sym} 120 1150 0 1 {name=l67 lab=s3}
C {lab_pin.sym} 80 1180 0 0 {name=l68 lab=sense}
C {lab_pin.sym} 120 1210 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 120 1180 0 1 {name=l70 lab=vss}
T {band slice at Iu/30 per fin, fins set from the measured frequency steps} 260 1170 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1180 0 0 {name=Nw3 model=nmos_slvt l=20n nfin=20}
C {lab_pin.sym} 1020 1150 0 1 {name=l71 lab=ib}
C {lab_pin.sym} 980 1180 0 0 {name=l72 lab=band2}
C {lab_pin.sym} 1020 1210 0 1 {name=l73 lab=s3}
C {lab_pin.sym} 1020 1180 0 1 {name=l74 lab=vss}
T {slice switch, low density keeps its drop small} 1160 1170 0 0 0.2 0.2 {}
C {nfet.sym} 100 1290 0 0 {name=Ns4 model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 1260 0 1 {name=l75 lab=s4}
C {lab_pin.sym} 80 1290 0 0 {name=l76 lab=sense}
C {lab_pin.sym} 120 1320 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 120 1290 0 1 {name=l78 lab=vss}
T {band slice at Iu/30 per fin, fins set from the measured frequency steps} 260 1280 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1290 0 0 {name=Nw4a model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 1020 1260 0 1 {name=l79 lab=w4}
C {lab_pin.sym} 980 1290 0 0 {name=l80 lab=band2}
C {lab_pin.sym} 1020 1320 0 1 {name=l81 lab=s4}
C {lab_pin.sym} 1020 1290 0 1 {name=l82 lab=vss}
T {slice switch, widened with its 40-fin slice to keep the drop} 1160 1280 0 0 0.2 0.2 {}
C {nfet.sym} 100 1400 0 0 {name=Nw4b model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 120 1370 0 1 {name=l83 lab=ib}
C {lab_pin.sym} 80 1400 0 0 {name=l84 lab=band1}
C {lab_pin.sym} 120 1430 0 1 {name=l85 lab=w4}
C {lab_pin.sym} 120 1400 0 1 {name=l86 lab=vss}
T {slice switch, widened with its 40-fin slice to keep the drop} 260 1390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1400 0 0 {name=Nw4c model=nmos_slvt l=20n nfin=40}
C {lab_pin.sym} 1020 1370 0 1 {name=l87 lab=ib}
C {lab_pin.sym} 980 1400 0 0 {name=l88 lab=band0}
C {lab_pin.sym} 1020 1430 0 1 {name=l89 lab=w4}
C {lab_pin.sym} 1020 1400 0 1 {name=l90 lab=vss}
T {slice switch, widened with its 40-fin slice to keep the drop} 1160 1390 0 0 0.2 0.2 {}
C {nfet.sym} 100 1510 0 0 {name=Ns5 model=nmos_slvt l=40n nfin=50}
C {lab_pin.sym} 120 1480 0 1 {name=l91 lab=s5}
C {lab_pin.sym} 80 1510 0 0 {name=l92 lab=sense}
C {lab_pin.sym} 120 1540 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 120 1510 0 1 {name=l94 lab=vss}
T {band slice at Iu/30 per fin, fins set from the measured frequency steps} 260 1500 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1510 0 0 {name=Nw5a model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 1020 1480 0 1 {name=l95 lab=w5}
C {lab_pin.sym} 980 1510 0 0 {name=l96 lab=band2}
C {lab_pin.sym} 1020 1540 0 1 {name=l97 lab=s5}
C {lab_pin.sym} 1020 1510 0 1 {name=l98 lab=vss}
T {slice switch, widened with its 50-fin slice to keep the drop} 1160 1500 0 0 0.2 0.2 {}
C {nfet.sym} 100 1620 0 0 {name=Nw5b model=nmos_slvt l=20n nfin=50}
C {lab_pin.sym} 120 1590 0 1 {name=l99 lab=ib}
C {lab_pin.sym} 80 1620 0 0 {name=l100 lab=band1}
C {lab_pin.sym} 120 1650 0 1 {name=l101 lab=w5}
C {lab_pin.sym} 120 1620 0 1 {name=l102 lab=vss}
T {slice switch, widened with its 50-fin slice to keep the drop} 260 1610 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1620 0 0 {name=Ns6 model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 1020 1590 0 1 {name=l103 lab=s6}
C {lab_pin.sym} 980 1620 0 0 {name=l104 lab=sense}
C {lab_pin.sym} 1020 1650 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1020 1620 0 1 {name=l106 lab=vss}
T {band slice at Iu/30 per fin, fins set from the measured frequency steps} 1160 1610 0 0 0.2 0.2 {}
C {nfet.sym} 100 1730 0 0 {name=Nw6a model=nmos_slvt l=20n nfin=60}
C {lab_pin.sym} 120 1700 0 1 {name=l107 lab=w6a}
C {lab_pin.sym} 80 1730 0 0 {name=l108 lab=band2}
C {lab_pin.sym} 120 1760 0 1 {name=l109 lab=s6}
C {lab_pin.sym} 120 1730 0 1 {name=l110 lab=vss}
T {slice switch, low density keeps its drop small} 260 1720 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1730 0 0 {name=Nw6b model=nmos_slvt l=20n nfin=60}
C {lab_pin.sym} 1020 1700 0 1 {name=l111 lab=w6b}
C {lab_pin.sym} 980 1730 0 0 {name=l112 lab=band1}
C {lab_pin.sym} 1020 1760 0 1 {name=l113 lab=w6a}
C {lab_pin.sym} 1020 1730 0 1 {name=l114 lab=vss}
T {slice switch, low density keeps its drop small} 1160 1720 0 0 0.2 0.2 {}
C {nfet.sym} 100 1840 0 0 {name=Nw6c model=nmos_slvt l=20n nfin=60}
C {lab_pin.sym} 120 1810 0 1 {name=l115 lab=ib}
C {lab_pin.sym} 80 1840 0 0 {name=l116 lab=band0}
C {lab_pin.sym} 120 1870 0 1 {name=l117 lab=w6b}
C {lab_pin.sym} 120 1840 0 1 {name=l118 lab=vss}
T {slice switch, low density keeps its drop small} 260 1830 0 0 0.2 0.2 {}
T {steering pair} 0 1950 0 0 0.35 0.35 {}
C {nfet.sym} 100 2050 0 0 {name=Nsf model=nmos_slvt l=40n nfin=160}
C {lab_pin.sym} 120 2020 0 1 {name=l119 lab=pfast}
C {lab_pin.sym} 80 2050 0 0 {name=l120 lab=vcp}
C {lab_pin.sym} 120 2080 0 1 {name=l121 lab=ib}
C {lab_pin.sym} 120 2050 0 1 {name=l122 lab=vss}
T {low density, steers Ib over about +-0.1 V of Vd} 260 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2050 0 0 {name=Nss model=nmos_slvt l=40n nfin=160}
C {lab_pin.sym} 1020 2020 0 1 {name=l123 lab=pslow}
C {lab_pin.sym} 980 2050 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 1020 2080 0 1 {name=l125 lab=ib}
C {lab_pin.sym} 1020 2050 0 1 {name=l126 lab=vss}
T {low density, steers Ib over about +-0.1 V of Vd} 1160 2040 0 0 0.2 0.2 {}
C {pfet.sym} 100 2160 0 0 {name=Npdf model=pmos_slvt l=40n nfin=120}
C {lab_pin.sym} 120 2130 0 1 {name=l127 lab=pfast}
C {lab_pin.sym} 80 2160 0 0 {name=l128 lab=pfast}
C {lab_pin.sym} 120 2190 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 120 2160 0 1 {name=l130 lab=vdd}
T {turns the fast share around; 120 fins keep its drop low enough that the steering pair stays saturated at ss, where 40 left it 60 mV of drain voltage and a quarter of its gm} 260 2150 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2160 0 0 {name=Npds model=pmos_slvt l=40n nfin=120}
C {lab_pin.sym} 1020 2130 0 1 {name=l131 lab=pslow}
C {lab_pin.sym} 980 2160 0 0 {name=l132 lab=pslow}
C {lab_pin.sym} 1020 2190 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1020 2160 0 1 {name=l134 lab=vdd}
T {turns the slow share around, sized as the fast side} 1160 2150 0 0 0.2 0.2 {}
T {mirror diodes} 0 2220 0 0 0.35 0.35 {}
C {pfet.sym} 100 2320 0 0 {name=Npmf model=pmos_slvt l=40n nfin=120}
C {lab_pin.sym} 120 2290 0 1 {name=l135 lab=vbn_fast}
C {lab_pin.sym} 80 2320 0 0 {name=l136 lab=pfast}
C {lab_pin.sym} 120 2350 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 120 2320 0 1 {name=l138 lab=vdd}
T {1:1 into the fast diode} 260 2310 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2320 0 0 {name=Npms model=pmos_slvt l=40n nfin=120}
C {lab_pin.sym} 1020 2290 0 1 {name=l139 lab=vbn_slow}
C {lab_pin.sym} 980 2320 0 0 {name=l140 lab=pslow}
C {lab_pin.sym} 1020 2350 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1020 2320 0 1 {name=l142 lab=vdd}
T {1:1 into the slow diode} 1160 2310 0 0 0.2 0.2 {}
C {nfet.sym} 100 2430 0 0 {name=Ndf model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 120 2400 0 1 {name=l143 lab=vbn_fast}
C {lab_pin.sym} 80 2430 0 0 {name=l144 lab=vbn_fast}
C {lab_pin.sym} 120 2460 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 120 2430 0 1 {name=l146 lab=vss}
T {fast diode, 1:1 with every fast tail} 260 2420 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2430 0 0 {name=Nds model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1020 2400 0 1 {name=l147 lab=vbn_slow}
C {lab_pin.sym} 980 2430 0 0 {name=l148 lab=vbn_slow}
C {lab_pin.sym} 1020 2460 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1020 2430 0 1 {name=l150 lab=vss}
T {slow diode, 1:1 with every slow tail} 1160 2420 0 0 0.2 0.2 {}
T {slow offset caps the fast share at two thirds} 0 2490 0 0 0.35 0.35 {}
C {pfet.sym} 100 2590 0 0 {name=Npof model=pmos_slvt l=40n nfin=60}
C {lab_pin.sym} 120 2560 0 1 {name=l151 lab=vbn_slow}
C {lab_pin.sym} 80 2590 0 0 {name=l152 lab=pfast}
C {lab_pin.sym} 120 2620 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 120 2590 0 1 {name=l154 lab=vdd}
T {slow offset, half of the fast share} 260 2580 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2590 0 0 {name=Npos model=pmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1020 2560 0 1 {name=l155 lab=vbn_slow}
C {lab_pin.sym} 980 2590 0 0 {name=l156 lab=pslow}
C {lab_pin.sym} 1020 2620 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1020 2590 0 1 {name=l158 lab=vdd}
T {slow offset, half of the slow share} 1160 2580 0 0 0.2 0.2 {}
T {buffer and pump bias, fast plus slow} 0 2650 0 0 0.35 0.35 {}
C {pfet.sym} 100 2750 0 0 {name=Npcf model=pmos_slvt l=40n nfin=60}
C {lab_pin.sym} 120 2720 0 1 {name=l159 lab=cons_diode}
C {lab_pin.sym} 80 2750 0 0 {name=l160 lab=pfast}
C {lab_pin.sym} 120 2780 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 120 2750 0 1 {name=l162 lab=vdd}
T {buffer bias, half of the fast share} 260 2740 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2750 0 0 {name=Npcs model=pmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1020 2720 0 1 {name=l163 lab=cons_diode}
C {lab_pin.sym} 980 2750 0 0 {name=l164 lab=pslow}
C {lab_pin.sym} 1020 2780 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1020 2750 0 1 {name=l166 lab=vdd}
T {buffer bias, half of the slow share} 1160 2740 0 0 0.2 0.2 {}
C {nfet.sym} 100 2860 0 0 {name=Ndcons model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 2830 0 1 {name=l167 lab=cons_diode}
C {lab_pin.sym} 80 2860 0 0 {name=l168 lab=cons_diode}
C {lab_pin.sym} 120 2890 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 120 2860 0 1 {name=l170 lab=vss}
T {buffer diode at Ib} 260 2850 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2860 0 0 {name=Np1f model=pmos_slvt l=40n nfin=6}
C {lab_pin.sym} 1020 2830 0 1 {name=l171 lab=vbn_cp1}
C {lab_pin.sym} 980 2860 0 0 {name=l172 lab=pfast}
C {lab_pin.sym} 1020 2890 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1020 2860 0 1 {name=l174 lab=vdd}
T {pump 1 bias, a twentieth of the fast share, so Icp1 stays as the generator scales} 1160 2850 0 0 0.2 0.2 {}
C {pfet.sym} 100 2970 0 0 {name=Np1s model=pmos_slvt l=40n nfin=6}
C {lab_pin.sym} 120 2940 0 1 {name=l175 lab=vbn_cp1}
C {lab_pin.sym} 80 2970 0 0 {name=l176 lab=pslow}
C {lab_pin.sym} 120 3000 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 120 2970 0 1 {name=l178 lab=vdd}
T {pump 1 bias, a twentieth of the slow share, so Icp1 stays as the generator scales} 260 2960 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2970 0 0 {name=Ndcp1 model=nmos_slvt l=40n nfin=134}
C {lab_pin.sym} 1020 2940 0 1 {name=l179 lab=vbn_cp1}
C {lab_pin.sym} 980 2970 0 0 {name=l180 lab=vbn_cp1}
C {lab_pin.sym} 1020 3000 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1020 2970 0 1 {name=l182 lab=vss}
T {134 fins on 6 + 6 of the shares keep Icp1 where the pump bench holds the static offset; the filter capacitors set the integral gain} 1160 2960 0 0 0.2 0.2 {}
C {pfet.sym} 100 3080 0 0 {name=Np2f model=pmos_slvt l=40n nfin=90}
C {lab_pin.sym} 120 3050 0 1 {name=l183 lab=vbn_cp2}
C {lab_pin.sym} 80 3080 0 0 {name=l184 lab=pfast}
C {lab_pin.sym} 120 3110 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 120 3080 0 1 {name=l186 lab=vdd}
T {pump 2 bias, three quarters of the fast share} 260 3070 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3080 0 0 {name=Np2s model=pmos_slvt l=40n nfin=90}
C {lab_pin.sym} 1020 3050 0 1 {name=l187 lab=vbn_cp2}
C {lab_pin.sym} 980 3080 0 0 {name=l188 lab=pslow}
C {lab_pin.sym} 1020 3110 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1020 3080 0 1 {name=l190 lab=vdd}
T {pump 2 bias, three quarters of the slow share} 1160 3070 0 0 0.2 0.2 {}
C {nfet.sym} 100 3190 0 0 {name=Ndcp2 model=nmos_slvt l=40n nfin=77}
C {lab_pin.sym} 120 3160 0 1 {name=l191 lab=vbn_cp2}
C {lab_pin.sym} 80 3190 0 0 {name=l192 lab=vbn_cp2}
C {lab_pin.sym} 120 3220 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 120 3190 0 1 {name=l194 lab=vss}
T {77 fins on 90 + 90 of the shares set Icp2 at 0.9 of its earlier value, so the bandwidth at ff, N = 18 stays below 12.5 MHz in the loop model} 260 3180 0 0 0.2 0.2 {}
T {pump 2 source bias, a quarter-size replica of its tail and dump source} 0 3300 0 0 0.35 0.35 {}
C {nfet.sym} 100 3400 0 0 {name=Nq1 model=nmos_slvt l=40n nfin=15}
C {lab_pin.sym} 120 3370 0 1 {name=lq1 lab=q1}
C {lab_pin.sym} 80 3400 0 0 {name=lq2 lab=vbn_cp2}
C {lab_pin.sym} 120 3430 0 1 {name=lq3 lab=vss}
C {lab_pin.sym} 120 3400 0 1 {name=lq4 lab=vss}
T {copy of the pump tail stack at a quarter of its fins, bottom} 260 3390 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3400 0 0 {name=Nq2 model=nmos_slvt l=40n nfin=15}
C {lab_pin.sym} 1020 3370 0 1 {name=lq5 lab=q2}
C {lab_pin.sym} 980 3400 0 0 {name=lq6 lab=vbn_cp2}
C {lab_pin.sym} 1020 3430 0 1 {name=lq7 lab=q1}
C {lab_pin.sym} 1020 3400 0 1 {name=lq8 lab=vss}
T {copy of the pump tail stack, middle} 1160 3390 0 0 0.2 0.2 {}
C {nfet.sym} 100 3510 0 0 {name=Nq3 model=nmos_slvt l=40n nfin=15}
C {lab_pin.sym} 120 3480 0 1 {name=lq9 lab=vbp_cp2}
C {lab_pin.sym} 80 3510 0 0 {name=lq10 lab=vbn_cp2}
C {lab_pin.sym} 120 3540 0 1 {name=lq11 lab=q2}
C {lab_pin.sym} 120 3510 0 1 {name=lq12 lab=vss}
T {copy of the pump tail stack, top} 260 3500 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3510 0 0 {name=Nqd model=pmos_rvt l=40n nfin=20}
C {lab_pin.sym} 1020 3480 0 1 {name=lq13 lab=vbp_cp2}
C {lab_pin.sym} 980 3510 0 0 {name=lq14 lab=vbp_cp2}
C {lab_pin.sym} 1020 3540 0 1 {name=lq15 lab=qd1}
C {lab_pin.sym} 1020 3510 0 1 {name=lq16 lab=vdd}
T {copy of a dump source at a quarter of its fins, so pump 2 is balanced without the filter feedback} 1160 3500 0 0 0.2 0.2 {}
C {pfet.sym} 1900 3400 0 0 {name=Nqd2 model=pmos_rvt l=40n nfin=20}
C {lab_pin.sym} 1920 3370 0 1 {name=lq17 lab=qd1}
C {lab_pin.sym} 1880 3400 0 0 {name=lq18 lab=vbp_cp2}
C {lab_pin.sym} 1920 3430 0 1 {name=lq19 lab=vdd}
C {lab_pin.sym} 1920 3400 0 1 {name=lq20 lab=vdd}
T {rest of the dump source copy} 2060 3390 0 0 0.2 0.2 {}
T {fixed bias for divider and buffer} 0 3570 0 0 0.35 0.35 {}
C {pfet.sym} 100 3670 0 0 {name=Npvb model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 120 3640 0 1 {name=l211 lab=vbias}
C {lab_pin.sym} 80 3670 0 0 {name=l212 lab=vlowref}
C {lab_pin.sym} 120 3700 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 120 3670 0 1 {name=l214 lab=vdd}
T {one fin at the load density gives Iu/10, about 5 uA at tt, for the divider and buffer, which keep their size} 260 3660 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3670 0 0 {name=Ndvb model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1020 3640 0 1 {name=l215 lab=vbias}
C {lab_pin.sym} 980 3670 0 0 {name=l216 lab=vbias}
C {lab_pin.sym} 1020 3700 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1020 3670 0 1 {name=l218 lab=vss}
T {fixed bias diode} 1160 3660 0 0 0.2 0.2 {}
T {replica half buffer} 0 3890 0 0 0.35 0.35 {}
C {pfet.sym} 100 3990 0 0 {name=Nrld model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 120 3960 0 1 {name=l227 lab=vrep}
C {lab_pin.sym} 80 3990 0 0 {name=l228 lab=vrep}
C {lab_pin.sym} 120 4020 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 120 3990 0 1 {name=l230 lab=vdd}
T {half of a ring side load} 260 3980 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3990 0 0 {name=Nrlb model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 3960 0 1 {name=l231 lab=vrep}
C {lab_pin.sym} 980 3990 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 1020 4020 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1020 3990 0 1 {name=l234 lab=vdd}
T {half of a ring side load; the amplifier holds vrep at vlowref, sensing the filtered line} 1160 3980 0 0 0.2 0.2 {}
C {nfet.sym} 100 4100 0 0 {name=Nrin model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 4070 0 1 {name=l235 lab=vrep}
C {lab_pin.sym} 80 4100 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 120 4130 0 1 {name=l237 lab=rcs}
C {lab_pin.sym} 120 4100 0 1 {name=l238 lab=vss}
T {fully on input device, half of a pair} 260 4090 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4100 0 0 {name=Nrtf model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 1020 4070 0 1 {name=l239 lab=rcs}
C {lab_pin.sym} 980 4100 0 0 {name=l240 lab=vbn_fast}
C {lab_pin.sym} 1020 4130 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1020 4100 0 1 {name=l242 lab=vss}
T {half of a fast tail} 1160 4090 0 0 0.2 0.2 {}
C {nfet.sym} 100 4210 0 0 {name=Nrts model=nmos_slvt l=40n nfin=40}
C {lab_pin.sym} 120 4180 0 1 {name=l243 lab=rcs}
C {lab_pin.sym} 80 4210 0 0 {name=l244 lab=vbn_slow}
C {lab_pin.sym} 120 4240 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 120 4210 0 1 {name=l246 lab=vss}
T {half of a slow tail} 260 4200 0 0 0.2 0.2 {}
T {load bias amplifier} 0 4320 0 0 0.35 0.35 {}
C {nfet.sym} 100 4420 0 0 {name=Nai1 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 120 4390 0 1 {name=l247 lab=ad}
C {lab_pin.sym} 80 4420 0 0 {name=l248 lab=vrep}
C {lab_pin.sym} 120 4450 0 1 {name=l249 lab=acs}
C {lab_pin.sym} 120 4420 0 1 {name=l250 lab=vss}
T {weak-inversion input keeps the output range low} 260 4410 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4420 0 0 {name=Nai2 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1020 4390 0 1 {name=l251 lab=vbp_servo}
C {lab_pin.sym} 980 4420 0 0 {name=l252 lab=vlowref}
C {lab_pin.sym} 1020 4450 0 1 {name=l253 lab=acs}
C {lab_pin.sym} 1020 4420 0 1 {name=l254 lab=vss}
T {weak-inversion input keeps the output range low} 1160 4410 0 0 0.2 0.2 {}
C {nfet.sym} 100 4530 0 0 {name=Nat model=nmos_slvt l=40n nfin=120}
C {lab_pin.sym} 120 4500 0 1 {name=l255 lab=acs}
C {lab_pin.sym} 80 4530 0 0 {name=l256 lab=sense}
C {lab_pin.sym} 120 4560 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 120 4530 0 1 {name=l258 lab=vss}
T {tail at 4 Iu so vbp settles within 4 ns of start-up} 260 4520 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4530 0 0 {name=Nal1 model=pmos_slvt l=40n nfin=60}
C {lab_pin.sym} 1020 4500 0 1 {name=l259 lab=ad}
C {lab_pin.sym} 980 4530 0 0 {name=l260 lab=ad}
C {lab_pin.sym} 1020 4560 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1020 4530 0 1 {name=l262 lab=vdd}
T {mirror load} 1160 4520 0 0 0.2 0.2 {}
C {pfet.sym} 100 4640 0 0 {name=Nal2 model=pmos_slvt l=40n nfin=60}
C {lab_pin.sym} 120 4610 0 1 {name=l263 lab=vbp_servo}
C {lab_pin.sym} 80 4640 0 0 {name=l264 lab=ad}
C {lab_pin.sym} 120 4670 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 120 4640 0 1 {name=l266 lab=vdd}
T {mirror load} 260 4630 0 0 0.2 0.2 {}
C {cap.sym} 1000 4640 0 0 {name=Cvbp
value=\{cscale*200f\}}
C {lab_pin.sym} 1000 4610 0 1 {name=l267 lab=vbp_servo}
C {lab_pin.sym} 1000 4670 0 1 {name=l268 lab=vdd}
T {second pole of the swing servo, at its output, far above the first, which Rvbp and Cvbpf set; 200 fF, so that the output settles within a few nanoseconds of power-up and pushes no charge through Rvbp onto the filtered line after that (1 pF took 40 ns and moved the ring 2 MHz in the loop's first cycles); to vdd like Cvbpf, so the supply ramp moves both sides of Nbyp alike} 1160 4630 0 0 0.2 0.2 {}
T {common-mode reference and feedback} 0 4700 0 0 0.35 0.35 {}
C {nfet.sym} 100 4800 0 0 {name=Ncmr model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 120 4770 0 1 {name=l269 lab=vcmref}
C {lab_pin.sym} 80 4800 0 0 {name=l270 lab=sense}
C {lab_pin.sym} 120 4830 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 120 4800 0 1 {name=l272 lab=vss}
T {4 Iref into the preset reference, so the preset pulls the filter in quickly} 260 4790 0 0 0.2 0.2 {}
C {pfet.sym} 1000 4800 0 0 {name=Npcmr model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1020 4770 0 1 {name=l273 lab=vcmref}
C {lab_pin.sym} 980 4800 0 0 {name=l274 lab=vcmref}
C {lab_pin.sym} 1020 4830 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1020 4800 0 1 {name=l276 lab=vdd}
T {near-threshold diode puts the preset level about 0.24 V below vdd} 1160 4790 0 0 0.2 0.2 {}
C {nfet.sym} 1900 4800 0 0 {name=Ncmr2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1920 4770 0 1 {name=l327 lab=cmref}
C {lab_pin.sym} 1880 4800 0 0 {name=l328 lab=sense}
C {lab_pin.sym} 1920 4830 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 1920 4800 0 1 {name=l330 lab=vss}
T {copy of the reference at half the current, for the feedback, which stays closed while the preset holds vcmref} 2060 4790 0 0 0.2 0.2 {}
C {pfet.sym} 2800 4800 0 0 {name=Npcmr2 model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2820 4770 0 1 {name=l331 lab=cmref}
C {lab_pin.sym} 2780 4800 0 0 {name=l332 lab=cmref}
C {lab_pin.sym} 2820 4830 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2820 4800 0 1 {name=l334 lab=vdd}
T {copy of the reference diode at the same density} 2960 4790 0 0 0.2 0.2 {}
C {nfet.sym} 100 4910 0 0 {name=Ncm1 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 120 4880 0 1 {name=l277 lab=cmd}
C {lab_pin.sym} 80 4910 0 0 {name=l278 lab=vcp}
C {lab_pin.sym} 120 4940 0 1 {name=l279 lab=ccs}
C {lab_pin.sym} 120 4910 0 1 {name=l280 lab=vss}
T {senses vcp} 260 4900 0 0 0.2 0.2 {}
C {nfet.sym} 1000 4910 0 0 {name=Ncm2 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1020 4880 0 1 {name=l281 lab=cmd}
C {lab_pin.sym} 980 4910 0 0 {name=l282 lab=vcn}
C {lab_pin.sym} 1020 4940 0 1 {name=l283 lab=ccs}
C {lab_pin.sym} 1020 4910 0 1 {name=l284 lab=vss}
T {senses vcn} 1160 4900 0 0 0.2 0.2 {}
C {nfet.sym} 100 5020 0 0 {name=Ncm3 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 120 4990 0 1 {name=l285 lab=vbp_cp}
C {lab_pin.sym} 80 5020 0 0 {name=l286 lab=cmref}
C {lab_pin.sym} 120 5050 0 1 {name=l287 lab=ccs}
C {lab_pin.sym} 120 5020 0 1 {name=l288 lab=vss}
T {reference side, twice a sense device, on its own copy of the reference} 260 5010 0 0 0.2 0.2 {}
C {nfet.sym} 1000 5020 0 0 {name=Ncmt model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 1020 4990 0 1 {name=l289 lab=ccs}
C {lab_pin.sym} 980 5020 0 0 {name=l290 lab=sense}
C {lab_pin.sym} 1020 5050 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1020 5020 0 1 {name=l292 lab=vss}
T {feedback tail at 4 Iref so the loop settles in a few ns} 1160 5010 0 0 0.2 0.2 {}
C {pfet.sym} 100 5130 0 0 {name=Ncml1 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 120 5100 0 1 {name=l293 lab=cmd}
C {lab_pin.sym} 80 5130 0 0 {name=l294 lab=cmd}
C {lab_pin.sym} 120 5160 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 120 5130 0 1 {name=l296 lab=vdd}
T {mirror load} 260 5120 0 0 0.2 0.2 {}
C {pfet.sym} 1000 5130 0 0 {name=Ncml2 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1020 5100 0 1 {name=l297 lab=vbp_cp}
C {lab_pin.sym} 980 5130 0 0 {name=l298 lab=cmd}
C {lab_pin.sym} 1020 5160 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1020 5130 0 1 {name=l300 lab=vdd}
T {mirror load} 1160 5120 0 0 0.2 0.2 {}
C {cap.sym} 100 5240 0 0 {name=Cvbpcp
value=\{cscale*20f\}}
C {lab_pin.sym} 100 5210 0 1 {name=l301 lab=vbp_cp}
C {lab_pin.sym} 100 5270 0 1 {name=l302 lab=vss}
T {adds to the pump source gates, which set the dominant pole} 260 5230 0 0 0.2 0.2 {}
T {load slice lines, vbp when the band bit is set, else vdd} 0 5310 0 0 0.35 0.35 {}
C {pfet.sym} 100 5400 0 0 {name=Nrla model=pmos_slvt l=40n nfin=10}
C {lab_pin.sym} 120 5370 0 1 {name=l1019 lab=vrep}
C {lab_pin.sym} 80 5400 0 0 {name=l1020 lab=vbp1}
C {lab_pin.sym} 120 5430 0 1 {name=l1021 lab=vdd}
C {lab_pin.sym} 120 5400 0 1 {name=l1022 lab=vdd}
T {replica of the band1 load slice} 260 5390 0 0 0.2 0.2 {}
C {pfet.sym} 1000 5400 0 0 {name=Nrlc model=pmos_slvt l=40n nfin=20}
C {lab_pin.sym} 1020 5370 0 1 {name=l1023 lab=vrep}
C {lab_pin.sym} 980 5400 0 0 {name=l1024 lab=vbp2}
C {lab_pin.sym} 1020 5430 0 1 {name=l1025 lab=vdd}
C {lab_pin.sym} 1020 5400 0 1 {name=l1026 lab=vdd}
T {replica of the band2 load slice} 1160 5390 0 0 0.2 0.2 {}
C {pfet.sym} 100 5510 0 0 {name=Nup1 model=pmos_sram l=40n nfin=10}
C {lab_pin.sym} 120 5480 0 1 {name=l1027 lab=vbp1}
C {lab_pin.sym} 80 5510 0 0 {name=l1028 lab=band1}
C {lab_pin.sym} 120 5540 0 1 {name=l1029 lab=upper1}
C {lab_pin.sym} 120 5510 0 1 {name=l1030 lab=vdd}
T {holds the band1 slice off; inner half of the pull-up, high Vt at 40 nm} 260 5500 0 0 0.2 0.2 {}
C {nfet.sym} 1000 5510 0 0 {name=Npass1 model=nmos_slvt l=20n nfin=240}
C {lab_pin.sym} 1020 5480 0 1 {name=l1031 lab=vbp1}
C {lab_pin.sym} 980 5510 0 0 {name=l1032 lab=band1}
C {lab_pin.sym} 1020 5540 0 1 {name=l1033 lab=vbp}
C {lab_pin.sym} 1020 5510 0 1 {name=l1034 lab=vss}
T {passes the filtered vbp, which stays below 0.45 V; 240 fins keep its channel noise, 4kT times about 45 ohm at ss, below the filter} 1160 5500 0 0 0.2 0.2 {}
C {pfet.sym} 100 5620 0 0 {name=Nup2 model=pmos_sram l=40n nfin=10}
C {lab_pin.sym} 120 5590 0 1 {name=l1035 lab=vbp2}
C {lab_pin.sym} 80 5620 0 0 {name=l1036 lab=band2}
C {lab_pin.sym} 120 5650 0 1 {name=l1037 lab=upper2}
C {lab_pin.sym} 120 5620 0 1 {name=l1038 lab=vdd}
T {holds the band2 slice off; inner half of the pull-up, high Vt at 40 nm} 260 5610 0 0 0.2 0.2 {}
C {nfet.sym} 1000 5620 0 0 {name=Npass2 model=nmos_slvt l=20n nfin=240}
C {lab_pin.sym} 1020 5590 0 1 {name=l1039 lab=vbp2}
C {lab_pin.sym} 980 5620 0 0 {name=l1040 lab=band2}
C {lab_pin.sym} 1020 5650 0 1 {name=l1041 lab=vbp}
C {lab_pin.sym} 1020 5620 0 1 {name=l1042 lab=vss}
T {passes the filtered vbp, which stays below 0.45 V; 240 fins keep its channel noise, 4kT times about 45 ohm at ss, below the filter} 1160 5610 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vcp}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vcn}
C {iopin.sym} -300 40 0 0 {name=p3 lab=vbn_fast}
C {iopin.sym} -300 60 0 0 {name=p4 lab=vbn_slow}
C {iopin.sym} -300 80 0 0 {name=p5 lab=vbn_cons}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vbp}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vbn_cp1}
C {iopin.sym} -300 140 0 0 {name=p8 lab=vbn_cp2}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vbp_cp}
C {iopin.sym} -300 180 0 0 {name=p10 lab=vbp_cp2}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vbias}
C {iopin.sym} -300 220 0 0 {name=p12 lab=vbp1}
C {iopin.sym} -300 240 0 0 {name=p13 lab=vbp2}
C {iopin.sym} -300 260 0 0 {name=p14 lab=band0}
C {iopin.sym} -300 280 0 0 {name=p15 lab=band1}
C {iopin.sym} -300 300 0 0 {name=p16 lab=band2}
C {iopin.sym} -300 310 0 0 {name=p22 lab=preset}
C {iopin.sym} -300 320 0 0 {name=p17 lab=kick}
C {iopin.sym} -300 340 0 0 {name=p18 lab=sense}
C {iopin.sym} -300 360 0 0 {name=p19 lab=vcmref}
C {iopin.sym} -300 380 0 0 {name=p20 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p21 lab=vss}
T {bias filters, bypassed while preset is high; scaled with the ring, devices and capacitors ten times and resistors a tenth, so each corner stays where it was} 7000 -10 0 0 0.35 0.35 {}
C {resistor.sym} 7100 90 0 0 {name=Rcons
value=\{rscale*2meg\}}
C {lab_pin.sym} 7100 60 0 1 {name=l3001 lab=cons_diode}
C {lab_pin.sym} 7100 120 0 1 {name=l3002 lab=vbn_cons}
T {with Ccons a corner near 8 kHz; above it its noise falls as 4kT/R over (2 pi f Ccons)^2, and the few tens of pA that the tails leak drop 0.1 mV across it} 7260 80 0 0 0.2 0.2 {}
C {cap.sym} 8000 90 0 0 {name=Ccons
value=\{cscale*10p\}}
C {lab_pin.sym} 8000 60 0 1 {name=l3003 lab=vbn_cons}
C {lab_pin.sym} 8000 120 0 1 {name=l3004 lab=vss}
T {to vss, as the NMOS tails it biases; 10 pF against the noise of Rcons, as much as the boosted diode settles within 7 ns of a band change} 8160 80 0 0 0.2 0.2 {}
C {nfet.sym} 7100 200 0 0 {name=Nbyc model=nmos_slvt l=20n nfin=320}
C {lab_pin.sym} 7120 170 0 1 {name=l3005 lab=cons_diode}
C {lab_pin.sym} 7080 200 0 0 {name=l3006 lab=preset}
C {lab_pin.sym} 7120 230 0 1 {name=l3007 lab=vbn_cons}
C {lab_pin.sym} 7120 200 0 1 {name=l3008 lab=vss}
T {bypass while preset is high; 320 fins keep it well below the boosted diode} 7260 190 0 0 0.2 0.2 {}
C {resistor.sym} 7100 310 0 0 {name=Rvbp
value=\{rscale*5meg\}}
C {lab_pin.sym} 7100 280 0 1 {name=l3009 lab=vbp_servo}
C {lab_pin.sym} 7100 340 0 1 {name=l3010 lab=vbp}
T {the servo closes its loop through it, so the 2.7 nA that the ring gates leak at ss costs about 14 mV at the servo output and none at the line; above the corner its noise falls as 4kT/R over (2 pi f Cvbpf)^2} 7260 300 0 0 0.2 0.2 {}
C {cap.sym} 8000 310 0 0 {name=Cvbpf
value=\{cscale*10p\}}
C {lab_pin.sym} 8000 280 0 1 {name=l3011 lab=vbp}
C {lab_pin.sym} 8000 340 0 1 {name=l3012 lab=vdd}
T {to vdd, so the PMOS gate line follows the supply beyond the servo; 10 pF against the noise of Rvbp and of the leakage, as much as the boosted servo settles within 4 ns} 8160 300 0 0 0.2 0.2 {}
C {nfet.sym} 7100 420 0 0 {name=Nbyp model=nmos_slvt l=20n nfin=80}
C {lab_pin.sym} 7120 390 0 1 {name=l3013 lab=vbp_servo}
C {lab_pin.sym} 7080 420 0 0 {name=l3014 lab=preset}
C {lab_pin.sym} 7120 450 0 1 {name=l3015 lab=vbp}
C {lab_pin.sym} 7120 420 0 1 {name=l3016 lab=vss}
T {bypass while preset is high} 7260 410 0 0 0.2 0.2 {}
T {slice pull-ups that leak nothing into the filtered line} 7000 475 0 0 0.35 0.35 {}
C {pfet.sym} 7100 530 0 0 {name=Nupa1 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 7120 500 0 1 {name=l3017 lab=upper1}
C {lab_pin.sym} 7080 530 0 0 {name=l3018 lab=band1}
C {lab_pin.sym} 7120 560 0 1 {name=l3019 lab=vdd}
C {lab_pin.sym} 7120 530 0 1 {name=l3020 lab=vdd}
T {outer half of the band1 slice pull-up} 7260 520 0 0 0.2 0.2 {}
C {nfet.sym} 8000 530 0 0 {name=Nmid1 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 8020 500 0 1 {name=l3021 lab=upper1}
C {lab_pin.sym} 7980 530 0 0 {name=l3022 lab=band1}
C {lab_pin.sym} 8020 560 0 1 {name=l3023 lab=vbp_servo}
C {lab_pin.sym} 8020 530 0 1 {name=l3024 lab=vss}
T {holds the middle node at the servo output while the slice is on, so Nup1 sees no voltage and leaks nothing into the filtered line} 8160 520 0 0 0.2 0.2 {}
C {pfet.sym} 7100 640 0 0 {name=Nupa2 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 7120 610 0 1 {name=l3025 lab=upper2}
C {lab_pin.sym} 7080 640 0 0 {name=l3026 lab=band2}
C {lab_pin.sym} 7120 670 0 1 {name=l3027 lab=vdd}
C {lab_pin.sym} 7120 640 0 1 {name=l3028 lab=vdd}
T {outer half of the band2 slice pull-up} 7260 630 0 0 0.2 0.2 {}
C {nfet.sym} 8000 640 0 0 {name=Nmid2 model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 8020 610 0 1 {name=l3029 lab=upper2}
C {lab_pin.sym} 7980 640 0 0 {name=l3030 lab=band2}
C {lab_pin.sym} 8020 670 0 1 {name=l3031 lab=vbp_servo}
C {lab_pin.sym} 8020 640 0 1 {name=l3032 lab=vss}
T {holds the middle node at the servo output while the slice is on, so Nup2 sees no voltage and leaks nothing into the filtered line} 8160 630 0 0 0.2 0.2 {}
T {boost of the bypass drivers while preset is high} 7000 695 0 0 0.35 0.35 {}
C {pfet.sym} 7100 750 0 0 {name=Ninvp model=pmos_slvt l=20n nfin=20}
C {lab_pin.sym} 7120 720 0 1 {name=l3033 lab=presetb}
C {lab_pin.sym} 7080 750 0 0 {name=l3034 lab=preset}
C {lab_pin.sym} 7120 780 0 1 {name=l3035 lab=vdd}
C {lab_pin.sym} 7120 750 0 1 {name=l3036 lab=vdd}
T {presetb for the boost switches} 7260 740 0 0 0.2 0.2 {}
C {nfet.sym} 8000 750 0 0 {name=Ninvn model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 8020 720 0 1 {name=l3037 lab=presetb}
C {lab_pin.sym} 7980 750 0 0 {name=l3038 lab=preset}
C {lab_pin.sym} 8020 780 0 1 {name=l3039 lab=vss}
C {lab_pin.sym} 8020 750 0 1 {name=l3040 lab=vss}
T {presetb for the boost switches} 8160 740 0 0 0.2 0.2 {}
C {pfet.sym} 7100 860 0 0 {name=Ngpf model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} 7120 830 0 1 {name=l3041 lab=pfastx}
C {lab_pin.sym} 7080 860 0 0 {name=l3042 lab=presetb}
C {lab_pin.sym} 7120 890 0 1 {name=l3043 lab=pfast}
C {lab_pin.sym} 7120 860 0 1 {name=l3044 lab=vdd}
T {passes pfast to the boost mirrors while preset is high; low Vt at 40 nm, so it leaks about 20 nA into pfast in lock} 7260 850 0 0 0.2 0.2 {}
C {pfet.sym} 8000 860 0 0 {name=Ngof model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} 8020 830 0 1 {name=l3045 lab=pfastx}
C {lab_pin.sym} 7980 860 0 0 {name=l3046 lab=preset}
C {lab_pin.sym} 8020 890 0 1 {name=l3047 lab=vdd}
C {lab_pin.sym} 8020 860 0 1 {name=l3048 lab=vdd}
T {holds the boost mirrors off in lock; same device for its leakage} 8160 850 0 0 0.2 0.2 {}
C {pfet.sym} 7100 970 0 0 {name=Ngps model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} 7120 940 0 1 {name=l3049 lab=pslowx}
C {lab_pin.sym} 7080 970 0 0 {name=l3050 lab=presetb}
C {lab_pin.sym} 7120 1000 0 1 {name=l3051 lab=pslow}
C {lab_pin.sym} 7120 970 0 1 {name=l3052 lab=vdd}
T {passes pslow to the boost mirrors while preset is high; low Vt at 40 nm, so it leaks about 20 nA into pslow in lock} 7260 960 0 0 0.2 0.2 {}
C {pfet.sym} 8000 970 0 0 {name=Ngos model=pmos_lvt l=40n nfin=10}
C {lab_pin.sym} 8020 940 0 1 {name=l3053 lab=pslowx}
C {lab_pin.sym} 7980 970 0 0 {name=l3054 lab=preset}
C {lab_pin.sym} 8020 1000 0 1 {name=l3055 lab=vdd}
C {lab_pin.sym} 8020 970 0 1 {name=l3056 lab=vdd}
T {holds the boost mirrors off in lock; same device for its leakage} 8160 960 0 0 0.2 0.2 {}
C {pfet.sym} 7100 1080 0 0 {name=Npcfx model=pmos_slvt l=40n nfin=480}
C {lab_pin.sym} 7120 1050 0 1 {name=l3057 lab=consx}
C {lab_pin.sym} 7080 1080 0 0 {name=l3058 lab=pfastx}
C {lab_pin.sym} 7120 1110 0 1 {name=l3059 lab=vdd}
C {lab_pin.sym} 7120 1080 0 1 {name=l3060 lab=vdd}
T {buffer bias boost, eight times Npcf at its density} 7260 1070 0 0 0.2 0.2 {}
C {pfet.sym} 8000 1080 0 0 {name=Npcsx model=pmos_slvt l=40n nfin=480}
C {lab_pin.sym} 8020 1050 0 1 {name=l3061 lab=consx}
C {lab_pin.sym} 7980 1080 0 0 {name=l3062 lab=pslowx}
C {lab_pin.sym} 8020 1110 0 1 {name=l3063 lab=vdd}
C {lab_pin.sym} 8020 1080 0 1 {name=l3064 lab=vdd}
T {buffer bias boost, eight times Npcs at its density} 8160 1070 0 0 0.2 0.2 {}
C {nfet.sym} 7100 1190 0 0 {name=Ndconsx model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 7120 1160 0 1 {name=l3065 lab=consx}
C {lab_pin.sym} 7080 1190 0 0 {name=l3066 lab=consx}
C {lab_pin.sym} 7120 1220 0 1 {name=l3067 lab=vss}
C {lab_pin.sym} 7120 1190 0 1 {name=l3068 lab=vss}
T {boost diode, eight times Ndcons at its density, so vbn_cons stays put when the boost stops} 7260 1180 0 0 0.2 0.2 {}
C {nfet.sym} 8000 1190 0 0 {name=Ncx model=nmos_slvt l=20n nfin=240}
C {lab_pin.sym} 8020 1160 0 1 {name=l3069 lab=consx}
C {lab_pin.sym} 7980 1190 0 0 {name=l3070 lab=preset}
C {lab_pin.sym} 8020 1220 0 1 {name=l3071 lab=cons_diode}
C {lab_pin.sym} 8020 1190 0 1 {name=l3072 lab=vss}
T {joins the boost diode to cons_diode while preset is high; it carries no DC} 8160 1180 0 0 0.2 0.2 {}
C {nfet.sym} 7100 1300 0 0 {name=Nbai1 model=nmos_slvt l=40n nfin=640}
C {lab_pin.sym} 7120 1270 0 1 {name=l3073 lab=adx}
C {lab_pin.sym} 7080 1300 0 0 {name=l3074 lab=vrep}
C {lab_pin.sym} 7120 1330 0 1 {name=l3075 lab=acsx}
C {lab_pin.sym} 7120 1300 0 1 {name=l3076 lab=vss}
T {boost copy of the load bias amplifier, eight times Nai1 at its density, so the servo offset is the same with and without it} 7260 1290 0 0 0.2 0.2 {}
C {nfet.sym} 8000 1300 0 0 {name=Nbai2 model=nmos_slvt l=40n nfin=640}
C {lab_pin.sym} 8020 1270 0 1 {name=l3077 lab=servox}
C {lab_pin.sym} 7980 1300 0 0 {name=l3078 lab=vlowref}
C {lab_pin.sym} 8020 1330 0 1 {name=l3079 lab=acsx}
C {lab_pin.sym} 8020 1300 0 1 {name=l3080 lab=vss}
T {boost copy, eight times Nai2 at its density} 8160 1290 0 0 0.2 0.2 {}
C {pfet.sym} 7100 1410 0 0 {name=Nbal1 model=pmos_slvt l=40n nfin=480}
C {lab_pin.sym} 7120 1380 0 1 {name=l3081 lab=adx}
C {lab_pin.sym} 7080 1410 0 0 {name=l3082 lab=adx}
C {lab_pin.sym} 7120 1440 0 1 {name=l3083 lab=vdd}
C {lab_pin.sym} 7120 1410 0 1 {name=l3084 lab=vdd}
T {boost copy, eight times Nal1 at its density} 7260 1400 0 0 0.2 0.2 {}
C {pfet.sym} 8000 1410 0 0 {name=Nbal2 model=pmos_slvt l=40n nfin=480}
C {lab_pin.sym} 8020 1380 0 1 {name=l3085 lab=servox}
C {lab_pin.sym} 7980 1410 0 0 {name=l3086 lab=adx}
C {lab_pin.sym} 8020 1440 0 1 {name=l3087 lab=vdd}
C {lab_pin.sym} 8020 1410 0 1 {name=l3088 lab=vdd}
T {boost copy, eight times Nal2 at its density} 8160 1400 0 0 0.2 0.2 {}
C {nfet.sym} 7100 1520 0 0 {name=Nbat model=nmos_slvt l=40n nfin=960}
C {lab_pin.sym} 7120 1490 0 1 {name=l3089 lab=acsx}
C {lab_pin.sym} 7080 1520 0 0 {name=l3090 lab=sensex}
C {lab_pin.sym} 7120 1550 0 1 {name=l3091 lab=vss}
C {lab_pin.sym} 7120 1520 0 1 {name=l3092 lab=vss}
T {boost tail, eight times Nat} 7260 1510 0 0 0.2 0.2 {}
C {nfet.sym} 8000 1520 0 0 {name=Nbtp model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 8020 1490 0 1 {name=l3093 lab=sensex}
C {lab_pin.sym} 7980 1520 0 0 {name=l3094 lab=preset}
C {lab_pin.sym} 8020 1550 0 1 {name=l3095 lab=sense}
C {lab_pin.sym} 8020 1520 0 1 {name=l3096 lab=vss}
T {passes sense to the boost tail while preset is high; ten fins, which leak about 20 nA from sense in lock} 8160 1510 0 0 0.2 0.2 {}
C {nfet.sym} 7100 1630 0 0 {name=Nbtd model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 7120 1600 0 1 {name=l3097 lab=sensex}
C {lab_pin.sym} 7080 1630 0 0 {name=l3098 lab=presetb}
C {lab_pin.sym} 7120 1660 0 1 {name=l3099 lab=vss}
C {lab_pin.sym} 7120 1630 0 1 {name=l3100 lab=vss}
T {holds the boost tail off in lock} 7260 1620 0 0 0.2 0.2 {}
C {nfet.sym} 8000 1630 0 0 {name=Nbo model=nmos_slvt l=20n nfin=80}
C {lab_pin.sym} 8020 1600 0 1 {name=l3101 lab=servox}
C {lab_pin.sym} 7980 1630 0 0 {name=l3102 lab=preset}
C {lab_pin.sym} 8020 1660 0 1 {name=l3103 lab=vbp_servo}
C {lab_pin.sym} 8020 1630 0 1 {name=l3104 lab=vss}
T {joins the boost output to the servo output while preset is high; off, it parts the floating copy from vbp_servo} 8160 1620 0 0 0.2 0.2 {}
