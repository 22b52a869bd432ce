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
xm5 ya a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=204 l=0.5 nf=10 ad=29.6 as=35.5 pd=207 ps=248 $ aI = 20 uA, 1/5.9 of Mp, so that iq spans 150 to 600 uA over corners and mismatch (make iq-spread)
xm7 a vb1 ya vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limiter, strong inversion, passes about 4 aI
xm6 zb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=67.6 l=0.5 nf=4 ad=9.8 as=14.7 pd=68.8 ps=103 $ aI = 20 uA, 1/6.2 of Mn, as M5
xm8 b vb2 zb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limiter, strong inversion, passes about 4 aI

* OUTPUT DEVICES
* Every NMOS body, Mn's too, is on vss, the one net that taps the substrate, so vsso carries
* only Mn's source current.
xmp out a vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=58 ad=174 as=180 pd=1217 ps=1259 $ 300 uA quiescent, 31 mA at 0.5 V, ss 85 C
xmn out b vsso vss sky130_fd_pr__nfet_g5v0d10v5 w=420 l=0.5 nf=110 ad=60.9 as=62.0 pd=452 ps=460 $ 300 uA quiescent, b = 30

* OUTPUT CURRENT LIMIT, SOURCE SIDE
* A is held above rp, the gate of a 1:2857 copy of Mp that carries 22 uA, by the follower
* xbpf: Mp then holds 40 to 60 mA into a short over the corners, about 15 mA more for a few
* nanoseconds as the short closes (short bench). The cascode xbpc holds the copy's drain near out
* through the follower xbpo, so the copy sees Mp's own drain voltage and the limit holds
* in triode too: at the 0.7 Vrms peak Mp runs with 0.5 V across it and is not cut. The
* follower answers within a nanosecond, so it also stops the spike when a short kicks drv
* through Cc. xbpk holds gp while A falls.
xbpr rd rp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ copy of Mp, 22 uA, from vdd so that iq stays Mp's alone
xbpc rp vcp rd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, holds the copy's drain at out
xbpo vdd out vcp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower of out, one vgs down
xbpq vcp nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA for the follower
xbpg gp gp rp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift by one NMOS vgs, 5 uA
xbpi gp ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the level shift
xbps rp nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10.8 l=2 ad=3.13 as=3.13 pd=22.2 ps=22.2 $ 27 uA sink, the copy's 22 uA and the shift's 5 uA
xbpf vdd gp a vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=22 ad=21 as=22 pd=160 ps=168 $ follower, outruns M1 when a short kicks drv; 200 um made the inner loop ring at tt
xbpk vss gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=10 nf=4 ad=9.28 as=13.9 pd=65.2 ps=97.7 $ 2 pF on gp

* OUTPUT CURRENT LIMIT, SINK SIDE
* B is held below rn, the gate of a 1:2000 copy of Mn that carries 38 uA, by the PMOS
* follower xbnf, with the copy's drain held near out by xbnc and xbno as on the source
* side. M4's 120 uA is all that pulls B up, so the follower is smaller.
xbnr rdn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ copy of Mn, 38 uA, L=1 to halve its current
xbnc rn vcn rdn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, holds the copy's drain at out
xbno vss out vcn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower of out, one vsg up
xbnq vcn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA for the follower
xbng gn gn rn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift by one PMOS vsg, 5 uA
xbns gn nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA out of the level shift
xbni rn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=17.2 l=2 nf=2 ad=2.49 as=4.99 pd=17.8 ps=35.6 $ 43 uA source, the copy's 38 uA and the shift's 5 uA
xbnf vss gn b vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=16 ad=8.7 as=9.8 pd=64 ps=72 $ follower, outruns M4 and the kick
xbnk vdd gn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=10 nf=4 ad=9.28 as=13.9 pd=65.2 ps=97.7 $ 2 pF on gn

.ends ab_core
