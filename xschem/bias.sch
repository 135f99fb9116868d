v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -360 -480 2600 -480 {}
T {bias.sch  beta-multiplier bias with start-up} -360 -520 0 0 0.4 0.4 {}
T {beta multiplier, Ib about 21 uA at tt} -60 -440 0 0 0.3 0.3 {}
T {start-up branch} 900 -440 0 0 0.3 0.3 {}
T {PMOS mirror, two 10u units, 1 uA/um
like the tail and the M6 load} 150 -290 0 0 0.2 0.2 {}
T {K = 4, four units of MN1's size,
sets gm of MN1 near 1/R} 150 -30 0 0 0.2 0.2 {}
T {4.98 kOhm rppd, Ib = 21 uA.
Same rppd as Rz, so Rz
tracks 1/gm} 150 80 0 0 0.2 0.2 {}
T {equal to MP1,
both branches carry Ib} 630 -290 0 0 0.2 0.2 {}
T {NMOS reference diode, 2 uA/um,
gm/ID about 7. The follower
sink copies it 30 times} 630 -30 0 0 0.2 0.2 {}
T {weak pull-up, under 0.5 uA
once the bias runs} 1110 -290 0 0 0.2 0.2 {}
T {pulls nsu low once vbn
is up, turning MS3 off} 1110 -30 0 0 0.2 0.2 {}
T {kick, pulls vbp low
while the bias is dead} 1590 -30 0 0 0.2 0.2 {}
T {units of one size for the drawn common centroid:
MN1 amid the four MN2 units, MP1 and MP2 interleaved} -60 260 0 0 0.2 0.2 {}
N -60 -330 20 -330 {lab=vdd}
N 20 -330 500 -330 {lab=vdd}
N 500 -330 900 -330 {lab=vdd}
N -60 200 20 200 {lab=vss}
N 20 200 500 200 {lab=vss}
N 500 200 980 200 {lab=vss}
N 980 200 1460 200 {lab=vss}
N 20 -290 20 -330 {lab=vdd}
N 20 -260 100 -260 {lab=vdd}
N 20 -230 20 -160 {lab=vbp}
N 20 -160 20 -30 {lab=vbp}
N -20 -260 -60 -260 {lab=vbp}
N -60 -260 -60 -160 {lab=vbp}
N -60 -160 20 -160 {lab=vbp}
N -20 0 -60 0 {lab=vbn}
N 20 0 100 0 {lab=vss}
N 20 30 20 55 {lab=nr}
N 20 55 20 80 {lab=nr}
N 20 140 20 200 {lab=vss}
N 500 -290 500 -330 {lab=vdd}
N 500 -260 580 -260 {lab=vdd}
N 460 -260 420 -260 {lab=vbp}
N 500 -230 500 -100 {lab=vbn}
N 500 -100 500 -30 {lab=vbn}
N 460 0 420 0 {lab=vbn}
N 420 0 420 -100 {lab=vbn}
N 420 -100 500 -100 {lab=vbn}
N 500 0 580 0 {lab=vss}
N 500 30 500 200 {lab=vss}
N 980 -290 980 -310 {lab=nsc}
N 980 -260 1060 -260 {lab=vdd}
N 940 -260 900 -260 {lab=vss}
N 980 -230 980 -130 {lab=nsu}
N 980 -130 980 -30 {lab=nsu}
N 980 -130 1380 -130 {lab=nsu}
N 1380 -130 1380 0 {lab=nsu}
N 1380 0 1420 0 {lab=nsu}
N 940 0 900 0 {lab=vbn}
N 980 0 1060 0 {lab=vss}
N 980 30 980 200 {lab=vss}
N 1460 -30 1460 -80 {lab=vbp}
N 1460 0 1540 0 {lab=vss}
N 1460 30 1460 200 {lab=vss}
N 20 370 20 330 {lab=vdd}
N -20 400 -60 400 {lab=vbp}
N 20 400 100 400 {lab=vdd}
N 20 430 20 470 {lab=vbp}
N 500 370 500 330 {lab=vdd}
N 460 400 420 400 {lab=vbp}
N 500 400 580 400 {lab=vdd}
N 500 430 500 470 {lab=vbn}
N 20 590 20 550 {lab=vbp}
N -20 620 -60 620 {lab=vbn}
N 20 620 100 620 {lab=vss}
N 20 650 20 690 {lab=nr}
N 260 590 260 550 {lab=vbp}
N 220 620 180 620 {lab=vbn}
N 260 620 340 620 {lab=vss}
N 260 650 260 690 {lab=nr}
N 500 590 500 550 {lab=vbp}
N 460 620 420 620 {lab=vbn}
N 500 620 580 620 {lab=vss}
N 500 650 500 690 {lab=nr}
C {devices/iopin.sym} -340 -260 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -340 -220 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} -340 -180 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {devices/opin.sym} -340 -140 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {devices/ipin.sym} -340 -100 0 0 {name=p5 lab=pd sim_pinnumber=5}
C {devices/lab_pin.sym} -60 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1A l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2A l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 55 0 1 {name=l7 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 20 110 0 0 {name=RB w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -260 0 0 {name=MP2A l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -260 0 0 {name=MS1 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l14 sig_type=std_logic lab=nsu}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP1B l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 400 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 100 400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MP2B l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 400 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 470 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MN2B l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -60 620 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 620 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 690 0 1 {name=l30 sig_type=std_logic lab=nr}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 620 0 0 {name=MN2C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 550 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 620 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 620 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 690 0 1 {name=l34 sig_type=std_logic lab=nr}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 620 0 0 {name=MN2D l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 550 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 620 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 620 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 690 0 1 {name=l38 sig_type=std_logic lab=nr}
T {power-down} 1800 -440 0 0 0.3 0.3 {}
T {pdb for the vbp pull-up.
Minimum hv devices, 2:1 for a
threshold near half the supply} 1700 -290 0 0 0.2 0.2 {}
T {start-up cut, opens MS1's
branch in power-down. 2u/0.5u
is a few kOhm against MS1's
100 um channel} 1110 -400 0 0 0.2 0.2 {}
T {vbp to vdd: 2u/0.5u charges
the 1.5 pF on vbp in under 20 ns} 2250 -290 0 0 0.2 0.2 {}
T {vbn, nsu to vss: minimum
widths, each node carries
only its gate charge} 2250 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -310 0 1 {name=l39 sig_type=std_logic lab=nsc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -380 0 0 {name=MSC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -380 0 0 {name=l40 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -380 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l43 sig_type=std_logic lab=nsc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -260 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -260 0 0 {name=l44 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1980 -290 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -260 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -230 0 1 {name=l47 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 0 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l48 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l49 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -260 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -260 0 0 {name=l52 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l55 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MPN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l56 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 160 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l60 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l61 sig_type=std_logic lab=nsu}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l63 sig_type=std_logic lab=vss}
