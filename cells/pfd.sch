v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up flip-flop (ref)} 0 -150 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=NU1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=preu}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {lvt: low leakage into X held low, 2 ns to precharge} 70 -60 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=NU2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=xu}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=preu}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {lvt: low leakage into X held low, 2 ns to precharge} 430 -60 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=NU3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=xu}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {lvt: X floats high until reset} 790 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=NU4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=yu}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=xu}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {overpowers the keeper on reset} 1150 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1440 0 0 0 {name=NU5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=yu}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=nandu}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {overpowers the keeper on the clock edge} 1510 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=NU6 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=nandu}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=xu}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {overpowers the keeper on the clock edge} 1870 -60 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=NU7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=yu}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ou}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {weak keeper holds Y} 70 200 0 0 0.2 0.2 {}
C {nfet.sym} 360 260 0 0 {name=NU8 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=yu}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=ou}
C {lab_pin.sym} 380 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=vss}
T {weak keeper holds Y} 430 200 0 0 0.2 0.2 {}
C {nfet.sym} 720 260 0 0 {name=NU9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=yu}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 740 290 0 1 {name=l35 lab=passu}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=vss}
T {pass gate matches the extra inverter of the complement} 790 200 0 0 0.2 0.2 {}
C {pfet.sym} 1080 260 0 0 {name=NU10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 230 0 1 {name=l37 lab=yu}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1100 290 0 1 {name=l39 lab=passu}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=vdd}
T {pass gate matches the extra inverter of the complement} 1150 200 0 0 0.2 0.2 {}
C {pfet.sym} 1440 260 0 0 {name=NU11 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=up}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=passu}
C {lab_pin.sym} 1460 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=vdd}
T {drives two pump switch gates} 1510 200 0 0 0.2 0.2 {}
C {nfet.sym} 1800 260 0 0 {name=NU12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=up}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=passu}
C {lab_pin.sym} 1820 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=vss}
T {drives two pump switch gates} 1870 200 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=NU13 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=ou}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=yu}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vdd}
T {fast first stage keeps the complement aligned} 70 460 0 0 0.2 0.2 {}
C {nfet.sym} 360 520 0 0 {name=NU14 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 490 0 1 {name=l53 lab=ou}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=yu}
C {lab_pin.sym} 380 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=vss}
T {fast first stage keeps the complement aligned} 430 460 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=NU15 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 740 490 0 1 {name=l57 lab=upb}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=ou}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l60 lab=vdd}
T {sized for crossings within 1 ps of the true output} 790 460 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=NU16 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1100 490 0 1 {name=l61 lab=upb}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=ou}
C {lab_pin.sym} 1100 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l64 lab=vss}
T {sized for crossings within 1 ps of the true output} 1150 460 0 0 0.2 0.2 {}
T {down flip-flop (fb)} 0 890 0 0 0.3 0.3 {}
C {pfet.sym} 0 1040 0 0 {name=ND1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=pred}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
T {lvt: low leakage into X held low, 2 ns to precharge} 70 980 0 0 0.2 0.2 {}
C {pfet.sym} 360 1040 0 0 {name=ND2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1010 0 1 {name=l69 lab=xd}
C {lab_pin.sym} 340 1040 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 380 1070 0 1 {name=l71 lab=pred}
C {lab_pin.sym} 380 1040 0 1 {name=l72 lab=vdd}
T {lvt: low leakage into X held low, 2 ns to precharge} 430 980 0 0 0.2 0.2 {}
C {nfet.sym} 720 1040 0 0 {name=ND3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1010 0 1 {name=l73 lab=xd}
C {lab_pin.sym} 700 1040 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 740 1070 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 1040 0 1 {name=l76 lab=vss}
T {lvt: X floats high until reset} 790 980 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=ND4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1100 1010 0 1 {name=l77 lab=yd}
C {lab_pin.sym} 1060 1040 0 0 {name=l78 lab=xd}
C {lab_pin.sym} 1100 1070 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1100 1040 0 1 {name=l80 lab=vdd}
T {overpowers the keeper on reset} 1150 980 0 0 0.2 0.2 {}
C {nfet.sym} 1440 1040 0 0 {name=ND5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1460 1010 0 1 {name=l81 lab=yd}
C {lab_pin.sym} 1420 1040 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 1460 1070 0 1 {name=l83 lab=nandd}
C {lab_pin.sym} 1460 1040 0 1 {name=l84 lab=vss}
T {overpowers the keeper on the clock edge} 1510 980 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1040 0 0 {name=ND6 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1820 1010 0 1 {name=l85 lab=nandd}
C {lab_pin.sym} 1780 1040 0 0 {name=l86 lab=xd}
C {lab_pin.sym} 1820 1070 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 1040 0 1 {name=l88 lab=vss}
T {overpowers the keeper on the clock edge} 1870 980 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=ND7 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l89 lab=yd}
C {lab_pin.sym} -20 1300 0 0 {name=l90 lab=od}
C {lab_pin.sym} 20 1330 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l92 lab=vdd}
T {weak keeper holds Y} 70 1240 0 0 0.2 0.2 {}
C {nfet.sym} 360 1300 0 0 {name=ND8 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 380 1270 0 1 {name=l93 lab=yd}
C {lab_pin.sym} 340 1300 0 0 {name=l94 lab=od}
C {lab_pin.sym} 380 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 380 1300 0 1 {name=l96 lab=vss}
T {weak keeper holds Y} 430 1240 0 0 0.2 0.2 {}
C {nfet.sym} 720 1300 0 0 {name=ND9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 1270 0 1 {name=l97 lab=yd}
C {lab_pin.sym} 700 1300 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 740 1330 0 1 {name=l99 lab=passd}
C {lab_pin.sym} 740 1300 0 1 {name=l100 lab=vss}
T {pass gate matches the extra inverter of the complement} 790 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1300 0 0 {name=ND10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 1270 0 1 {name=l101 lab=yd}
C {lab_pin.sym} 1060 1300 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1100 1330 0 1 {name=l103 lab=passd}
C {lab_pin.sym} 1100 1300 0 1 {name=l104 lab=vdd}
T {pass gate matches the extra inverter of the complement} 1150 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1300 0 0 {name=ND11 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1460 1270 0 1 {name=l105 lab=dn}
C {lab_pin.sym} 1420 1300 0 0 {name=l106 lab=passd}
C {lab_pin.sym} 1460 1330 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 1300 0 1 {name=l108 lab=vdd}
T {drives two pump switch gates} 1510 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1300 0 0 {name=ND12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 1270 0 1 {name=l109 lab=dn}
C {lab_pin.sym} 1780 1300 0 0 {name=l110 lab=passd}
C {lab_pin.sym} 1820 1330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l112 lab=vss}
T {drives two pump switch gates} 1870 1240 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=ND13 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1530 0 1 {name=l113 lab=od}
C {lab_pin.sym} -20 1560 0 0 {name=l114 lab=yd}
C {lab_pin.sym} 20 1590 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l116 lab=vdd}
T {fast first stage keeps the complement aligned} 70 1500 0 0 0.2 0.2 {}
C {nfet.sym} 360 1560 0 0 {name=ND14 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 1530 0 1 {name=l117 lab=od}
C {lab_pin.sym} 340 1560 0 0 {name=l118 lab=yd}
C {lab_pin.sym} 380 1590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 380 1560 0 1 {name=l120 lab=vss}
T {fast first stage keeps the complement aligned} 430 1500 0 0 0.2 0.2 {}
C {pfet.sym} 720 1560 0 0 {name=ND15 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 740 1530 0 1 {name=l121 lab=dnb}
C {lab_pin.sym} 700 1560 0 0 {name=l122 lab=od}
C {lab_pin.sym} 740 1590 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 740 1560 0 1 {name=l124 lab=vdd}
T {sized for crossings within 1 ps of the true output} 790 1500 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1560 0 0 {name=ND16 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1100 1530 0 1 {name=l125 lab=dnb}
C {lab_pin.sym} 1060 1560 0 0 {name=l126 lab=od}
C {lab_pin.sym} 1100 1590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1100 1560 0 1 {name=l128 lab=vss}
T {sized for crossings within 1 ps of the true output} 1150 1500 0 0 0.2 0.2 {}
T {reset path} 0 1930 0 0 0.3 0.3 {}
C {pfet.sym} 0 2080 0 0 {name=NR1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 2050 0 1 {name=l129 lab=rp}
C {lab_pin.sym} -20 2080 0 0 {name=l130 lab=yu}
C {lab_pin.sym} 20 2110 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l132 lab=vdd}
T {NOR2 of both Y, series pull-up} 70 2020 0 0 0.2 0.2 {}
C {pfet.sym} 360 2080 0 0 {name=NR2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 380 2050 0 1 {name=l133 lab=ra}
C {lab_pin.sym} 340 2080 0 0 {name=l134 lab=yd}
C {lab_pin.sym} 380 2110 0 1 {name=l135 lab=rp}
C {lab_pin.sym} 380 2080 0 1 {name=l136 lab=vdd}
T {NOR2 of both Y} 430 2020 0 0 0.2 0.2 {}
C {nfet.sym} 720 2080 0 0 {name=NR3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 2050 0 1 {name=l137 lab=ra}
C {lab_pin.sym} 700 2080 0 0 {name=l138 lab=yu}
C {lab_pin.sym} 740 2110 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 740 2080 0 1 {name=l140 lab=vss}
T {NOR2 of both Y} 790 2020 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2080 0 0 {name=NR4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 2050 0 1 {name=l141 lab=ra}
C {lab_pin.sym} 1060 2080 0 0 {name=l142 lab=yd}
C {lab_pin.sym} 1100 2110 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1100 2080 0 1 {name=l144 lab=vss}
T {NOR2 of both Y} 1150 2020 0 0 0.2 0.2 {}
C {pfet.sym} 1440 2080 0 0 {name=NR5 model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1460 2050 0 1 {name=l145 lab=rb}
C {lab_pin.sym} 1420 2080 0 0 {name=l146 lab=ra}
C {lab_pin.sym} 1460 2110 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1460 2080 0 1 {name=l148 lab=vdd}
T {long channel sets the reset delay} 1510 2020 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2080 0 0 {name=NR6 model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1820 2050 0 1 {name=l149 lab=rb}
C {lab_pin.sym} 1780 2080 0 0 {name=l150 lab=ra}
C {lab_pin.sym} 1820 2110 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1820 2080 0 1 {name=l152 lab=vss}
T {long channel sets the reset delay} 1870 2020 0 0 0.2 0.2 {}
C {pfet.sym} 0 2340 0 0 {name=NR7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2310 0 1 {name=l153 lab=rst}
C {lab_pin.sym} -20 2340 0 0 {name=l154 lab=rb}
C {lab_pin.sym} 20 2370 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l156 lab=vdd}
T {NAND2 with enable} 70 2280 0 0 0.2 0.2 {}
C {pfet.sym} 360 2340 0 0 {name=NR8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 380 2310 0 1 {name=l157 lab=rst}
C {lab_pin.sym} 340 2340 0 0 {name=l158 lab=enable}
C {lab_pin.sym} 380 2370 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 380 2340 0 1 {name=l160 lab=vdd}
T {NAND2 with enable} 430 2280 0 0 0.2 0.2 {}
C {nfet.sym} 720 2340 0 0 {name=NR9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 2310 0 1 {name=l161 lab=rst}
C {lab_pin.sym} 700 2340 0 0 {name=l162 lab=rb}
C {lab_pin.sym} 740 2370 0 1 {name=l163 lab=rn}
C {lab_pin.sym} 740 2340 0 1 {name=l164 lab=vss}
T {NAND2, fans out to four gates} 790 2280 0 0 0.2 0.2 {}
C {nfet.sym} 1080 2340 0 0 {name=NR10 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 2310 0 1 {name=l165 lab=rn}
C {lab_pin.sym} 1060 2340 0 0 {name=l166 lab=enable}
C {lab_pin.sym} 1100 2370 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1100 2340 0 1 {name=l168 lab=vss}
T {NAND2, fans out to four gates} 1150 2280 0 0 0.2 0.2 {}
T {chop toggle, divides the reset pulses by two} 0 2710 0 0 0.3 0.3 {}
C {pfet.sym} 0 2860 0 0 {name=NT1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2830 0 1 {name=l169 lab=rstb}
C {lab_pin.sym} -20 2860 0 0 {name=l170 lab=rst}
C {lab_pin.sym} 20 2890 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l172 lab=vdd}
T {inverts the reset pulse for the transmission gates} 70 2800 0 0 0.2 0.2 {}
C {nfet.sym} 360 2860 0 0 {name=NT2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 380 2830 0 1 {name=l173 lab=rstb}
C {lab_pin.sym} 340 2860 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 380 2890 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 380 2860 0 1 {name=l176 lab=vss}
T {inverts the reset pulse for the transmission gates} 430 2800 0 0 0.2 0.2 {}
C {nfet.sym} 720 2860 0 0 {name=NT3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 2830 0 1 {name=l177 lab=ma}
C {lab_pin.sym} 700 2860 0 0 {name=l178 lab=rstb}
C {lab_pin.sym} 740 2890 0 1 {name=l179 lab=chop}
C {lab_pin.sym} 740 2860 0 1 {name=l180 lab=vss}
T {master gate, open while rst is low, so it samples chop between pulses} 790 2800 0 0 0.2 0.2 {}
C {pfet.sym} 1080 2860 0 0 {name=NT4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 2830 0 1 {name=l181 lab=ma}
C {lab_pin.sym} 1060 2860 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 1100 2890 0 1 {name=l183 lab=chop}
C {lab_pin.sym} 1100 2860 0 1 {name=l184 lab=vdd}
T {master gate, open while rst is low} 1150 2800 0 0 0.2 0.2 {}
C {pfet.sym} 1440 2860 0 0 {name=NT5 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1460 2830 0 1 {name=l185 lab=mb}
C {lab_pin.sym} 1420 2860 0 0 {name=l186 lab=ma}
C {lab_pin.sym} 1460 2890 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 2860 0 1 {name=l188 lab=vdd}
T {master inverter, two fins drive the slave gate within the pulse} 1510 2800 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2860 0 0 {name=NT6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 2830 0 1 {name=l189 lab=mb}
C {lab_pin.sym} 1780 2860 0 0 {name=l190 lab=ma}
C {lab_pin.sym} 1820 2890 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1820 2860 0 1 {name=l192 lab=vss}
T {master inverter, two fins drive the slave gate within the pulse} 1870 2800 0 0 0.2 0.2 {}
C {pfet.sym} 0 3120 0 0 {name=NT7 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 3090 0 1 {name=l193 lab=ma}
C {lab_pin.sym} -20 3120 0 0 {name=l194 lab=mb}
C {lab_pin.sym} 20 3150 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l196 lab=vdd}
T {weak rvt keeper holds the master while rst is high} 70 3060 0 0 0.2 0.2 {}
C {nfet.sym} 360 3120 0 0 {name=NT8 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 380 3090 0 1 {name=l197 lab=ma}
C {lab_pin.sym} 340 3120 0 0 {name=l198 lab=mb}
C {lab_pin.sym} 380 3150 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 380 3120 0 1 {name=l200 lab=vss}
T {weak rvt keeper holds the master while rst is high} 430 3060 0 0 0.2 0.2 {}
C {nfet.sym} 720 3120 0 0 {name=NT9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 3090 0 1 {name=l201 lab=sa}
C {lab_pin.sym} 700 3120 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 740 3150 0 1 {name=l203 lab=mb}
C {lab_pin.sym} 740 3120 0 1 {name=l204 lab=vss}
T {slave gate, open during the reset pulse; only the small node sa must flip within the pulse} 790 3060 0 0 0.2 0.2 {}
C {pfet.sym} 1080 3120 0 0 {name=NT10 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 3090 0 1 {name=l205 lab=sa}
C {lab_pin.sym} 1060 3120 0 0 {name=l206 lab=rstb}
C {lab_pin.sym} 1100 3150 0 1 {name=l207 lab=mb}
C {lab_pin.sym} 1100 3120 0 1 {name=l208 lab=vdd}
T {slave gate, open during the reset pulse} 1150 3060 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3120 0 0 {name=NT11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 3090 0 1 {name=l209 lab=sb}
C {lab_pin.sym} 1420 3120 0 0 {name=l210 lab=sa}
C {lab_pin.sym} 1460 3150 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1460 3120 0 1 {name=l212 lab=vdd}
T {slave inverter, drives the keeper and the chop driver only} 1510 3060 0 0 0.2 0.2 {}
C {nfet.sym} 1800 3120 0 0 {name=NT12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1820 3090 0 1 {name=l213 lab=sb}
C {lab_pin.sym} 1780 3120 0 0 {name=l214 lab=sa}
C {lab_pin.sym} 1820 3150 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1820 3120 0 1 {name=l216 lab=vss}
T {slave inverter, drives the keeper and the chop driver only} 1870 3060 0 0 0.2 0.2 {}
C {pfet.sym} 0 3380 0 0 {name=NT13 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 3350 0 1 {name=l217 lab=sa}
C {lab_pin.sym} -20 3380 0 0 {name=l218 lab=sb}
C {lab_pin.sym} 20 3410 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 3380 0 1 {name=l220 lab=vdd}
T {weak rvt keeper, loses to the slave gate at every corner} 70 3320 0 0 0.2 0.2 {}
C {nfet.sym} 360 3380 0 0 {name=NT14 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 380 3350 0 1 {name=l221 lab=sa}
C {lab_pin.sym} 340 3380 0 0 {name=l222 lab=sb}
C {lab_pin.sym} 380 3410 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 380 3380 0 1 {name=l224 lab=vss}
T {weak rvt keeper, loses to the slave gate at every corner} 430 3320 0 0 0.2 0.2 {}
C {pfet.sym} 720 3380 0 0 {name=NT15 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 3350 0 1 {name=l225 lab=chop}
C {lab_pin.sym} 700 3380 0 0 {name=l226 lab=sb}
C {lab_pin.sym} 740 3410 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 740 3380 0 1 {name=l228 lab=vdd}
T {static chop driver, two chop switch gates} 790 3320 0 0 0.2 0.2 {}
C {nfet.sym} 1080 3380 0 0 {name=NT16 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1100 3350 0 1 {name=l229 lab=chop}
C {lab_pin.sym} 1060 3380 0 0 {name=l230 lab=sb}
C {lab_pin.sym} 1100 3410 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1100 3380 0 1 {name=l232 lab=vss}
T {static chop driver, two chop switch gates} 1150 3320 0 0 0.2 0.2 {}
C {pfet.sym} 1440 3380 0 0 {name=NT17 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1460 3350 0 1 {name=l233 lab=chopb}
C {lab_pin.sym} 1420 3380 0 0 {name=l234 lab=chop}
C {lab_pin.sym} 1460 3410 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1460 3380 0 1 {name=l236 lab=vdd}
T {complement, drives two chop switch gates} 1510 3320 0 0 0.2 0.2 {}
C {nfet.sym} 1800 3380 0 0 {name=NT18 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1820 3350 0 1 {name=l237 lab=chopb}
C {lab_pin.sym} 1780 3380 0 0 {name=l238 lab=chop}
C {lab_pin.sym} 1820 3410 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1820 3380 0 1 {name=l240 lab=vss}
T {complement, drives two chop switch gates} 1870 3320 0 0 0.2 0.2 {}
T {weak keeper, chop floats between reset pulses} 430 3320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=ref}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=enable}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=up}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=upb}
C {iopin.sym} -400 0 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 20 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 40 0 0 {name=p8 lab=chop}
C {iopin.sym} -400 60 0 0 {name=p9 lab=chopb}
C {iopin.sym} -400 80 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vss}
