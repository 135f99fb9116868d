v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -260 1500 -260 {}
T {stage1_chop.sch  PMOS pair and NMOS mirror, drains open for CH2} -560 -300 0 0 0.4 0.4 {}
T {typed out by xschem/gen/chop.py} -560 -240 0 0 0.2 0.2 {}
T {tail, 15 x bias PMOS, 300 uA} 560 -140 0 0 0.25 0.25 {}
T {pair unit, 4 a side, common centroid ABBA/BAAB.
1040 um a side at 0.15 uA/um, gm/ID about 11
(moderate inversion), 2080 um2 a side: its 1/f
share is about 19.5 nV/rtHz at 1 kHz, worst corner.
Bulk at vdd: the body effect raises Vsg, so the pair
keeps its Vsd at the input's low peak (sf, bcs, 85 C).} 1040 60 0 0 0.25 0.25 {}
T {pair unit, as MA1 to MA4} 1040 340 0 0 0.25 0.25 {}
T {mirror unit, 2 a side, interdigitated.
L of 16 um halves its 1/f share (I/L^2) to about
8.5 nV/rtHz. W/L kept at 3.75 holds Vgs, so the pair
keeps 0.59 V of Vsd at sf, bcs, 3.0 V, 85 C.} 1040 560 0 0 0.25 0.25 {}
T {Sizes as stage1. The mirror's diode connection and o1 are
made by CH2 from x and y, so the pair's and the mirror's
errors change sign at each swap.} -560 760 0 0 0.25 0.25 {}
N 420 -150 420 -170 {lab=vdd}
N 420 -90 420 -70 {lab=tail}
N 380 -120 360 -120 {lab=vbp}
N 420 -120 500 -120 {lab=vdd}
N 420 -70 420 70 {lab=tail}
N 20 70 860 70 {lab=tail}
N 20 170 860 170 {lab=x}
N 20 90 20 70 {lab=tail}
N 20 150 20 170 {lab=x}
N -20 120 -40 120 {lab=ga}
N 20 120 100 120 {lab=vdd}
N 300 90 300 70 {lab=tail}
N 300 150 300 170 {lab=x}
N 260 120 240 120 {lab=ga}
N 300 120 380 120 {lab=vdd}
N 580 90 580 70 {lab=tail}
N 580 150 580 170 {lab=x}
N 540 120 520 120 {lab=ga}
N 580 120 660 120 {lab=vdd}
N 860 90 860 70 {lab=tail}
N 860 150 860 170 {lab=x}
N 820 120 800 120 {lab=ga}
N 860 120 940 120 {lab=vdd}
N 20 310 860 310 {lab=tail}
N 20 410 860 410 {lab=y}
N 20 330 20 310 {lab=tail}
N 20 390 20 410 {lab=y}
N -20 360 -40 360 {lab=gb}
N 20 360 100 360 {lab=vdd}
N 300 330 300 310 {lab=tail}
N 300 390 300 410 {lab=y}
N 260 360 240 360 {lab=gb}
N 300 360 380 360 {lab=vdd}
N 580 330 580 310 {lab=tail}
N 580 390 580 410 {lab=y}
N 540 360 520 360 {lab=gb}
N 580 360 660 360 {lab=vdd}
N 860 330 860 310 {lab=tail}
N 860 390 860 410 {lab=y}
N 820 360 800 360 {lab=gb}
N 860 360 940 360 {lab=vdd}
N 20 550 300 550 {lab=y}
N 580 550 860 550 {lab=x}
N 20 650 860 650 {lab=vss}
N 20 570 20 550 {lab=y}
N 20 630 20 650 {lab=vss}
N -20 600 -40 600 {lab=g}
N 20 600 100 600 {lab=vss}
N 300 570 300 550 {lab=y}
N 300 630 300 650 {lab=vss}
N 260 600 240 600 {lab=g}
N 300 600 380 600 {lab=vss}
N 580 570 580 550 {lab=x}
N 580 630 580 650 {lab=vss}
N 540 600 520 600 {lab=g}
N 580 600 660 600 {lab=vss}
N 860 570 860 550 {lab=x}
N 860 630 860 650 {lab=vss}
N 820 600 800 600 {lab=g}
N 860 600 940 600 {lab=vss}
C {devices/iopin.sym} -520 -60 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -520 -20 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -520 20 0 0 {name=p3 lab=ga sim_pinnumber=3}
C {devices/ipin.sym} -520 60 0 0 {name=p4 lab=gb sim_pinnumber=4}
C {devices/ipin.sym} -520 100 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {devices/iopin.sym} -520 140 0 1 {name=p6 lab=x sim_pinnumber=6}
C {devices/iopin.sym} -520 180 0 1 {name=p7 lab=y sim_pinnumber=7}
C {devices/ipin.sym} -520 220 0 0 {name=p8 lab=g sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=MT l=1u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 70 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MA1 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 120 0 0 {name=l6 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 100 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 120 0 0 {name=MA2 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 0 {name=l8 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 380 120 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 120 0 0 {name=MA3 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 0 {name=l10 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 660 120 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 120 0 0 {name=MA4 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l12 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 940 120 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 310 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 410 0 0 {name=l15 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MB1 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 360 0 0 {name=l16 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 100 360 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 360 0 0 {name=MB2 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 360 0 0 {name=l18 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 380 360 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 360 0 0 {name=MB3 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 360 0 0 {name=l20 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 660 360 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 360 0 0 {name=MB4 l=2u w=260u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 360 0 0 {name=l22 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 940 360 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l24 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 550 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 650 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MC1 l=16u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 600 0 0 {name=l27 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 100 600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 600 0 0 {name=MC2 l=16u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 600 0 0 {name=l29 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 600 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 600 0 0 {name=MD1 l=16u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 600 0 0 {name=l31 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 660 600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MD2 l=16u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 600 0 0 {name=l33 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 940 600 0 1 {name=l34 sig_type=std_logic lab=vss}
