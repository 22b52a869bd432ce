.subckt trim_dac vdd vss t0 t1 t2 t3 t4 t5 t6 ibias trima trimb

* REFERENCE
xpd ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 10 uA sink from the bias block
xpr nref ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=11 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 230 nA, sets a step near 0.45 mV at the output
xnr nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=16 ad=4.64 as=5.22 pd=37.8 ps=42.5 $ sixteen units in parallel

* Bit k is 2^k units drawn as one device with 2^k fingers, so each bit takes one
* mismatch draw of the right size. Code 64 is mid-scale: the spare unit always
* goes to trima, so trimb - trima = 2 (code - 64) units.

* SPARE UNIT
xus ns nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, about 19 nA, 40 um2 for 0.1 mV of DNL
xss trima vdd ns vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on

* BIT 0
xu0 n0 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit
xsb0 trimb t0 n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa0 trima tb0 n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip0 tb0 t0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin0 tb0 t0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BIT 1
xu1 n1 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xsb1 trimb t1 n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa1 trima tb1 n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 tb1 t1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin1 tb1 t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BIT 2
xu2 n2 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xsb2 trimb t2 n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa2 trima tb2 n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 tb2 t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin2 tb2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BIT 3
xu3 n3 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units
xsb3 trimb t3 n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa3 trima tb3 n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 tb3 t3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin3 tb3 t3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BIT 4
xu4 n4 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=20 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 units
xsb4 trimb t4 n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa4 trima tb4 n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip4 tb4 t4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin4 tb4 t4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BIT 5
xu5 n5 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=20 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ 32 units
xsb5 trimb t5 n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa5 trima tb5 n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip5 tb5 t5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin5 tb5 t5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BIT 6
xu6 n6 nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=128 l=20 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14 $ 64 units
xsb6 trimb t6 n6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers to trimb when set
xsa6 trima tb6 n6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip6 tb6 t6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
xin6 tb6 t6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WIRE LOADS
cwa trima vss 20f
cwb trimb vss 20f
.ends trim_dac
