.subckt lpf_rc in vg out com

* RC POLE
* The resistors' thermal noise, 10 uV at ss and 85 C, sets the impedance and so about 1350 pF of MIM.
xr1 in n1 com sky130_fd_pr__res_high_po w=1.41 l=41.9 $ R1 10.1 kohm
xc1_1 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ C1 675 pF, 33 units of 20 pF and one of 15 pF
xc1_2 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_3 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_4 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_5 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_6 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_7 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_8 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_9 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_10 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_11 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_12 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_13 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_14 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_15 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_16 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_17 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_18 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_19 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_20 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_21 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_22 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_23 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_24 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_25 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_26 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_27 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_28 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_29 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_30 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_31 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_32 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_33 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1_34 n1 com sky130_fd_pr__cap_mim_m3_1 w=100 l=75

* MULTIPLE-FEEDBACK BIQUAD
xr2 n1 n2 com sky130_fd_pr__res_high_po w=1.41 l=110.4 $ R2 25.9 kohm
xc2_1 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ C2 607.5 pF, 30 units of 20 pF and one of 7.5 pF
xc2_2 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_3 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_4 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_5 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_6 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_7 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_8 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_9 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_10 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_11 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_12 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_13 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_14 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_15 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_16 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_17 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_18 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_19 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_20 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_21 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_22 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_23 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_24 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_25 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_26 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_27 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_28 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_29 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_30 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2_31 n2 com sky130_fd_pr__cap_mim_m3_1 w=100 l=37.5
xr3 n2 vg com sky130_fd_pr__res_high_po w=1.41 l=54.1 $ R3 12.9 kohm
xr4 n2 out com sky130_fd_pr__res_high_po w=1.41 l=154.3 $ R4 36 kohm, R1 + R2 for a DC gain of -1
xc3_1 vg out sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ C3 67.5 pF, bottom plate on the output
xc3_2 vg out sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3_3 vg out sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3_4 vg out sky130_fd_pr__cap_mim_m3_1 w=100 l=37.5

* WIRE LOADS
cwn1 n1 com 20f
cwn2 n2 com 20f
cwvg vg com 10f
.ends lpf_rc
