.subckt ota_rr vdd vss inp inn drv out ibias trima trimb

* BIAS
xbd ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 10 uA sink from the bias block
xbn nb_n nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS reference diode, 10 uA
xbp nb_n ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the NMOS diode
xcpd vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ PMOS cascode gate, 0.6 V on the fold sources at ss, 85 C
xcps vcp nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA sink for vcp
xcnd vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascode gate, leaves 0.4 to 0.7 V on the sinks
xcns vcn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into vcn

* NMOS INPUT PAIR
xtn tn nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xna trima inn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=127 ps=148 $ 5 uA, weak inversion, 480 um2 for flicker
xnb trimb inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=127 ps=148 $ 5 uA, weak inversion, 480 um2 for flicker

* PMOS INPUT PAIR
* Bulks on the common source, in their own well, to avoid body effect at 2.7 V.
xtp tp ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
xpa ga inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5 $ 5 uA, gm/ID 22, weak inversion
xpb gb inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5 $ 5 uA, gm/ID 22, weak inversion

* FOLDED CASCODE
* The trim currents sink from the folding nodes, so they act exactly like input pair current.
xta trima ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3 $ 10 uA fold source, long for flicker
xtb trimb ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3 $ 10 uA fold source, long for flicker
xca o1x vcp trima vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, about 4 uA
xcb o1 vcp trimb vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, about 4 uA
xcna o1x vcn ga vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode
xcnb o1 vcn gb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode
xsa ga o1x sa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror sink, about 9 uA, 32 um2 for flicker
xrsa sa vss vss sky130_fd_pr__res_high_po w=1.41 l=260 $ 60 kohm degeneration, cuts the sink's flicker by four
xsb gb o1x sb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror sink, about 9 uA, 32 um2 for flicker
xrsb sb vss vss sky130_fd_pr__res_high_po w=1.41 l=260 $ matched to xrsa
* The bypass caps keep the degeneration through the audio band and short it above
* 300 kHz, so the mirror pole at o1x is set by the sink's own gm near the crossover.
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF bypass, zero near 250 kHz
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ matched to xcsa

* DRIVER
* The diode takes a third of M1's current and the sink the rest, so drv has a gain of three
* and the output stage's transconductance is three times that of a plain 1:1 mirror.
xmd drv o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=169 ps=190 $ 100 uA common source, gm/ID 13, inverts o1 to drv
xdd drv drv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.34 l=1 nf=2 ad=1.93 as=3.87 pd=14.8 ps=29.6 $ 33 uA diode, copied 1:3 by M1 and M2
xds drv nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=26.8 l=2 nf=4 ad=3.9 as=5.9 pd=28.6 ps=42.9 $ 67 uA sink

* DRIVER CURRENT LIMIT
* A 1:20 copy of xdd compares the diode's current with 10 uA. Once xdd carries more than
* 200 uA (xmd near three times its quiescent current, only when out clips) the excess is
* mirrored 1:4 into o1, which holds xmd there. In normal operation sense sits near vdd.
xsense sense drv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ 1:20 copy of xdd, 1.7 uA quiescent
xsenseref sense ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference, triode until the limit
xsensediode sense sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the excess over 10 uA
xpullup o1 sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:4, outruns the first stage's pull on o1

* COMPENSATION
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ Cc 3.0 pF, against 200 pF and the Zobel, 6 MHz into 32 ohm at tt
xrz cz out vss sky130_fd_pr__res_high_po w=1.41 l=3 $ Rz about 1 kohm, keeps the right-half-plane zero away

* WIRE LOADS
cwo1 o1 vss 10f
cwdrv drv vss 10f
.ends ota_rr
