.subckt ab_core vdd vss vddo vsso in out ibias

* BIAS
* ibias is the gate of the 10 uA PMOS diode in the first stage (W=4 L=2)
xq1 nb_n ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the NMOS diode
xqn nb_n nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS reference diode, 10 uA
xq3 vb1 nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA sink for the vb1 diode
xb1 vb1 vb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 10 uA at four times M7's density, vsg = vt + 2 vov
xq2 vb2 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the vb2 diode
xb2 vb2 vb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 10 uA at four times M8's density, vgs = vt + 2 vov

* GAIN STAGE
xm1 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40.02 l=1 nf=6 ad=5.8 as=7.7 pd=44.5 ps=59.3 $ (1+a) I = 100 uA, three times the driver diode
xm2 b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40.02 l=1 nf=6 ad=5.8 as=7.7 pd=44.5 ps=59.3 $ matched to M1, 100 uA
xm3 a ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=38.6 ps=48.3 $ I = 80 uA source into A
xm4 b ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=57.9 ps=67.6 $ (1+2a) I = 120 uA source into B

* ADAPTIVE LOADS
* Cascoded diodes that mirror into Mp and Mn at quiescence and limit near four times aI,
* so that at large signal node A or B leaves the diode and swings to drive the output device.
* Once a limiter cuts in, its gate node keeps only its own capacitance while the output
* device's transconductance grows with the current, and the inner Miller loop rings near
* 44 MHz from 4 mA up. The R and C across each limiter hold that node's impedance near
* 500 ohm above a few MHz then, since ya or zb sits at the rail through M5 or M6 in triode.
* While the diode is in use the limiter is closed and they only bypass it, so the
* quiescent loop keeps its margin. No DC flows in them.
xm5 ya a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=196 l=0.5 nf=10 ad=28.4 as=34.1 pd=199 ps=239 $ aI = 20 uA, 1/6.1 of Mp for 300 uA at tt with its lower drain voltage, 500 uA at ff_hot
xm7 a vb1 ya vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limiter, strong inversion, passes about 4 aI
xrla a la vss sky130_fd_pr__res_high_po w=2.85 l=3.1 $ limiter bypass, 500 ohm
xcla la ya sky130_fd_pr__cap_mim_m3_1 w=100 l=150 $ 30 pF, Mp's larger gate needs more, bottom plate on ya
xm6 zb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=65 l=0.5 nf=4 ad=9.4 as=14.2 pd=71 ps=102 $ aI = 20 uA, 1/6.5 of Mn for 300 uA at tt
xm8 b vb2 zb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limiter, strong inversion, passes about 4 aI
xrlb b lb vss sky130_fd_pr__res_high_po w=2.85 l=3.1 $ limiter bypass, 500 ohm
xclb lb zb sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, bottom plate on zb

* OUTPUT DEVICES
* Every NMOS body, Mn's too, is on vss, the one net that taps the substrate, so vsso carries
* only Mn's source current.
xmp out a vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=60 ad=174 as=180 pd=1237 ps=1273 $ 300 uA quiescent, 31 mA at 0.5 V, ss 85 C
xmn out b vsso vss sky130_fd_pr__nfet_g5v0d10v5 w=420 l=0.5 nf=30 ad=61 as=63 pd=439 ps=455 $ 300 uA quiescent, b = 30

.ends ab_core
