.subckt ota_rr vdd vss inp inn drv out ibias trima trimb

* BIAS
xbd ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 10 uA sink from the bias block
xbn nb_n nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS reference diode, 10 uA
xbp nb_n ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the NMOS diode
xcpd vcp vcp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ PMOS cascode gate, 0.6 V on the fold sources at ss, 85 C
xcps vcp nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA sink for vcp
xcnd vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascode gate, leaves 0.4 to 0.7 V on the sinks
xcns vcn ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into vcn
xhp nb_h ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA into the xdh reference
xhn nb_h nb_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xdh reference diode, 2.5 uA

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
* xdd alone loads drv below about 100 kHz. It takes a sixteenth of M1's current, so drv has a
* gain of 17 and the output stage's transconductance at quiescence stays high against 32 ohm
* through the handover from Mp to Mn. Above about 500 kHz xcg makes xdh a second diode, and
* the gain falls to five before the inner Miller loop crosses over. At DC xdh is a sink
* biased through xrg from a diode of its own, so the charge that xcg passes when drv steps
* stays off nb_n and the other sinks.
xmd drv o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=169 ps=190 $ 100 uA common source, gm/ID 13, inverts o1 to drv
xdd drv drv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=2 ad=0.36 as=0.73 pd=3.08 ps=6.16 $ 6.25 uA diode, copied 1:16 by M1 and M2
xds drv nb_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=27.5 l=2 nf=4 ad=4.0 as=6.0 pd=30.2 ps=45.3 $ 69 uA sink
xdh drv hf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.2 $ 25 uA sink at DC, diode above the corner
xcg drv hf sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, zero near 500 kHz with xrg
xrg hf nb_h vss sky130_fd_pr__res_high_po w=0.69 l=340 $ 160 kohm, holds xdh's gate at nb_h below the corner

* DRIVER CURRENT LIMIT
* A copy of xdd at 1:3.75 compares the diode's current with 10 uA. Once xdd carries more than
* 37.5 uA (six times its quiescent current, only when out clips) the excess is mirrored 1:4
* into o1, which caps drv and with it the current that M1 and M2 draw from vss. In normal
* operation sense sits near vdd.
xsense sense drv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ 1:3.75 copy of xdd, 1.7 uA quiescent
xsenseref sense ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference, triode until the limit
xsensediode sense sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the excess over 10 uA
xpullup o1 sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:4, outruns the first stage's pull on o1

* COMPENSATION
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2 $ Cc 3.24 pF, against 200 pF and the Zobel, 6 MHz into 32 ohm at tt
xrz cz out vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ Rz about 1.5 kohm, keeps the right-half-plane zero away

* WIRE LOADS
cwo1 o1 vss 10f
cwdrv drv vss 10f
cwhf hf vss 5f
cwnbh nb_h vss 5f
.ends ota_rr
