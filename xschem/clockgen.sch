v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -260 3500 -260 {}
T {clockgen.sch  two non-overlapping phases from clk} -560 -300 0 0 0.4 0.4 {}
T {typed out by xschem/gen/clockgen.py} -560 -240 0 0 0.2 0.2 {}
T {clk input, NOR with pd} -40 430 0 0 0.3 0.3 {}
T {pd's PMOS on the vdd side: in power-down
clk moves no node charged from vdd} 170 535 0 0 0.2 0.2 {}
T {two 2u in series: clkn rises within
1 ns of clk's fall} 170 675 0 0 0.2 0.2 {}
T {1u: clk's load stays a few fF} 170 815 0 0 0.2 0.2 {}
T {holds clkn low in power-down} 170 955 0 0 0.2 0.2 {}
T {clock inverter} 660 570 0 0 0.3 0.3 {}
T {sized as the input gate: under 0.2 ns,
the only delay that p1 and p2 do not share} 870 675 0 0 0.2 0.2 {}
T {set gate of p1, NOR of clkd, p2 and pd} 1360 -130 0 0 0.3 0.3 {}
T {three 3u PMOS in series against 1u NMOS:
set1 rises only once p2 is below 1.6 V,
so p1 starts after p2 is off} 1570 -25 0 0 0.2 0.2 {}
T {1u each: a few fF on clkd, p2 and pd} 1570 395 0 0 0.2 0.2 {}
T {pre-driver of p1} 2060 150 0 0 0.3 0.3 {}
T {fast edge on the output gates,
so the current limit alone sets
p1's edge} 2270 255 0 0 0.2 0.2 {}
T {current-limited output p1} 2760 10 0 0 0.3 0.3 {}
T {always on, 1.4u / 5u: about 15 ns rise
(10 % to 90 %) into 80 fF at tt} 2970 115 0 0 0.2 0.2 {}
T {small switch: its gate-drain charge
kicks p1 by under 25 mV} 2970 255 0 0 0.2 0.2 {}
T {small switch, as MOP} 2970 395 0 0 0.2 0.2 {}
T {always on, 0.3u / 5u (the least width):
about 15 ns fall into 80 fF at tt} 2970 535 0 0 0.2 0.2 {}
T {set gate of p2, NOR of clkn, p1 and pd} 1360 970 0 0 0.3 0.3 {}
T {three 3u PMOS in series against 1u NMOS:
set2 rises only once p1 is below 1.6 V,
so p2 starts after p1 is off} 1570 1075 0 0 0.2 0.2 {}
T {1u each: a few fF on clkn, p1 and pd} 1570 1495 0 0 0.2 0.2 {}
T {pre-driver of p2} 2060 1250 0 0 0.3 0.3 {}
T {fast edge on the output gates,
so the current limit alone sets
p2's edge} 2270 1355 0 0 0.2 0.2 {}
T {current-limited output p2} 2760 1110 0 0 0.3 0.3 {}
T {always on, 1.4u / 5u: about 15 ns rise
(10 % to 90 %) into 80 fF at tt} 2970 1215 0 0 0.2 0.2 {}
T {small switch: its gate-drain charge
kicks p2 by under 25 mV} 2970 1355 0 0 0.2 0.2 {}
T {small switch, as MOP} 2970 1495 0 0 0.2 0.2 {}
T {always on, 0.3u / 5u (the least width):
about 15 ns fall into 80 fF at tt} 2970 1635 0 0 0.2 0.2 {}
N 20 530 20 510 {lab=vdd}
N 20 590 20 610 {lab=c1}
N -20 560 -40 560 {lab=pd}
N 20 560 100 560 {lab=vdd}
N 20 670 20 650 {lab=c1}
N 20 730 20 750 {lab=clkn}
N -20 700 -40 700 {lab=clk}
N 20 700 100 700 {lab=vdd}
N 20 810 20 790 {lab=clkn}
N 20 870 20 890 {lab=vss}
N -20 840 -40 840 {lab=clk}
N 20 840 100 840 {lab=vss}
N 20 950 20 930 {lab=clkn}
N 20 1010 20 1030 {lab=vss}
N -20 980 -40 980 {lab=pd}
N 20 980 100 980 {lab=vss}
N 720 670 720 650 {lab=vdd}
N 720 730 720 750 {lab=clkd}
N 680 700 660 700 {lab=clkn}
N 720 700 800 700 {lab=vdd}
N 720 810 720 790 {lab=clkd}
N 720 870 720 890 {lab=vss}
N 680 840 660 840 {lab=clkn}
N 720 840 800 840 {lab=vss}
N 1420 -30 1420 -50 {lab=vdd}
N 1420 30 1420 50 {lab=a1}
N 1380 0 1360 0 {lab=pd}
N 1420 0 1500 0 {lab=vdd}
N 1420 110 1420 90 {lab=a1}
N 1420 170 1420 190 {lab=a2}
N 1380 140 1360 140 {lab=p2}
N 1420 140 1500 140 {lab=vdd}
N 1420 250 1420 230 {lab=a2}
N 1420 310 1420 330 {lab=set1}
N 1380 280 1360 280 {lab=clkd}
N 1420 280 1500 280 {lab=vdd}
N 1420 390 1420 370 {lab=set1}
N 1420 450 1420 470 {lab=vss}
N 1380 420 1360 420 {lab=clkd}
N 1420 420 1500 420 {lab=vss}
N 1420 530 1420 510 {lab=set1}
N 1420 590 1420 610 {lab=vss}
N 1380 560 1360 560 {lab=p2}
N 1420 560 1500 560 {lab=vss}
N 1420 670 1420 650 {lab=set1}
N 1420 730 1420 750 {lab=vss}
N 1380 700 1360 700 {lab=pd}
N 1420 700 1500 700 {lab=vss}
N 2120 250 2120 230 {lab=vdd}
N 2120 310 2120 330 {lab=drv1}
N 2080 280 2060 280 {lab=set1}
N 2120 280 2200 280 {lab=vdd}
N 2120 390 2120 370 {lab=drv1}
N 2120 450 2120 470 {lab=vss}
N 2080 420 2060 420 {lab=set1}
N 2120 420 2200 420 {lab=vss}
N 2820 110 2820 90 {lab=vdd}
N 2820 170 2820 190 {lab=up1}
N 2780 140 2760 140 {lab=vss}
N 2820 140 2900 140 {lab=vdd}
N 2820 250 2820 230 {lab=up1}
N 2820 310 2820 330 {lab=p1}
N 2780 280 2760 280 {lab=drv1}
N 2820 280 2900 280 {lab=vdd}
N 2820 390 2820 370 {lab=p1}
N 2820 450 2820 470 {lab=dn1}
N 2780 420 2760 420 {lab=drv1}
N 2820 420 2900 420 {lab=vss}
N 2820 530 2820 510 {lab=dn1}
N 2820 590 2820 610 {lab=vss}
N 2780 560 2760 560 {lab=vdd}
N 2820 560 2900 560 {lab=vss}
N 1420 1070 1420 1050 {lab=vdd}
N 1420 1130 1420 1150 {lab=b1}
N 1380 1100 1360 1100 {lab=pd}
N 1420 1100 1500 1100 {lab=vdd}
N 1420 1210 1420 1190 {lab=b1}
N 1420 1270 1420 1290 {lab=b2}
N 1380 1240 1360 1240 {lab=p1}
N 1420 1240 1500 1240 {lab=vdd}
N 1420 1350 1420 1330 {lab=b2}
N 1420 1410 1420 1430 {lab=set2}
N 1380 1380 1360 1380 {lab=clkn}
N 1420 1380 1500 1380 {lab=vdd}
N 1420 1490 1420 1470 {lab=set2}
N 1420 1550 1420 1570 {lab=vss}
N 1380 1520 1360 1520 {lab=clkn}
N 1420 1520 1500 1520 {lab=vss}
N 1420 1630 1420 1610 {lab=set2}
N 1420 1690 1420 1710 {lab=vss}
N 1380 1660 1360 1660 {lab=p1}
N 1420 1660 1500 1660 {lab=vss}
N 1420 1770 1420 1750 {lab=set2}
N 1420 1830 1420 1850 {lab=vss}
N 1380 1800 1360 1800 {lab=pd}
N 1420 1800 1500 1800 {lab=vss}
N 2120 1350 2120 1330 {lab=vdd}
N 2120 1410 2120 1430 {lab=drv2}
N 2080 1380 2060 1380 {lab=set2}
N 2120 1380 2200 1380 {lab=vdd}
N 2120 1490 2120 1470 {lab=drv2}
N 2120 1550 2120 1570 {lab=vss}
N 2080 1520 2060 1520 {lab=set2}
N 2120 1520 2200 1520 {lab=vss}
N 2820 1210 2820 1190 {lab=vdd}
N 2820 1270 2820 1290 {lab=up2}
N 2780 1240 2760 1240 {lab=vss}
N 2820 1240 2900 1240 {lab=vdd}
N 2820 1350 2820 1330 {lab=up2}
N 2820 1410 2820 1430 {lab=p2}
N 2780 1380 2760 1380 {lab=drv2}
N 2820 1380 2900 1380 {lab=vdd}
N 2820 1490 2820 1470 {lab=p2}
N 2820 1550 2820 1570 {lab=dn2}
N 2780 1520 2760 1520 {lab=drv2}
N 2820 1520 2900 1520 {lab=vss}
N 2820 1630 2820 1610 {lab=dn2}
N 2820 1690 2820 1710 {lab=vss}
N 2780 1660 2760 1660 {lab=vdd}
N 2820 1660 2900 1660 {lab=vss}
C {devices/iopin.sym} -520 -60 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -520 -20 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -520 20 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {devices/ipin.sym} -520 60 0 0 {name=p4 lab=pd sim_pinnumber=4}
C {devices/opin.sym} -520 100 0 0 {name=p5 lab=p1 sim_pinnumber=5}
C {devices/opin.sym} -520 140 0 0 {name=p6 lab=p2 sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MGP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 610 0 0 {name=l2 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -40 560 0 0 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 100 560 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MGP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l5 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l6 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -40 700 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 100 700 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MGN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l9 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 890 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 840 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 100 840 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MGN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l13 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 980 0 0 {name=l15 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 100 980 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 700 0 0 {name=MKP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 650 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 750 0 0 {name=l18 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 660 700 0 0 {name=l19 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 800 700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 840 0 0 {name=MKN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 790 0 0 {name=l21 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 720 890 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 840 0 0 {name=l23 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 800 840 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MAP1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l26 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l27 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 140 0 0 {name=MAP2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l29 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l30 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1360 140 0 0 {name=l31 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 280 0 0 {name=MAP3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l33 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l34 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l35 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MAN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l37 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 420 0 0 {name=l39 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=MAN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l41 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l43 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MAN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l45 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l47 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1500 700 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 280 0 0 {name=MDP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l50 sig_type=std_logic lab=drv1}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l51 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 2200 280 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 420 0 0 {name=MDN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l53 sig_type=std_logic lab=drv1}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l55 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 2200 420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 140 0 0 {name=MLP1 l=5u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l58 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 2760 140 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 140 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 280 0 0 {name=MOP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l61 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l62 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2760 280 0 0 {name=l63 sig_type=std_logic lab=drv1}
C {devices/lab_pin.sym} 2900 280 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 420 0 0 {name=MON1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l65 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l66 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 2760 420 0 0 {name=l67 sig_type=std_logic lab=drv1}
C {devices/lab_pin.sym} 2900 420 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 560 0 0 {name=MLN1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l69 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 560 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 560 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=MBP1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l74 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1360 1100 0 0 {name=l75 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1240 0 0 {name=MBP2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1190 0 0 {name=l77 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1420 1290 0 0 {name=l78 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1360 1240 0 0 {name=l79 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1500 1240 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1380 0 0 {name=MBP3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l81 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l82 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 1360 1380 0 0 {name=l83 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1500 1380 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1520 0 0 {name=MBN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l85 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1520 0 0 {name=l87 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1500 1520 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1660 0 0 {name=MBN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1610 0 0 {name=l89 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 1420 1710 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1660 0 0 {name=l91 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1500 1660 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MBN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l93 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 1420 1850 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1800 0 0 {name=l95 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1500 1800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1380 0 0 {name=MDP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l98 sig_type=std_logic lab=drv2}
C {devices/lab_pin.sym} 2060 1380 0 0 {name=l99 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 2200 1380 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1520 0 0 {name=MDN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l101 sig_type=std_logic lab=drv2}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 1520 0 0 {name=l103 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 2200 1520 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1240 0 0 {name=MLP2 l=5u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1190 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1290 0 0 {name=l106 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 2760 1240 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 1240 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1380 0 0 {name=MOP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l109 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 2820 1430 0 0 {name=l110 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2760 1380 0 0 {name=l111 sig_type=std_logic lab=drv2}
C {devices/lab_pin.sym} 2900 1380 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1520 0 0 {name=MON2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l113 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l114 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 2760 1520 0 0 {name=l115 sig_type=std_logic lab=drv2}
C {devices/lab_pin.sym} 2900 1520 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1660 0 0 {name=MLN2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1610 0 0 {name=l117 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 2820 1710 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 1660 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 1660 0 1 {name=l120 sig_type=std_logic lab=vss}
