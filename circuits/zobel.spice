.subckt zobel out vss

* OUTPUT ZOBEL
* The inner Miller loop crosses over between 50 and 100 MHz when nothing is on the output.
* Here the network is 8 ohm in series with 200 pF, which holds that loop with the jack open.
* Its bottom plate and resistor bodies are on vsso.
xr1 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1 $ about 128 ohm each, 16 in parallel
xr2 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr3 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr4 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr5 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr6 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr7 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr8 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr9 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr10 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr11 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr12 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr13 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr14 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr15 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr16 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 200 pF in 20 pF units
xc2 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc4 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc5 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc6 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc7 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc8 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc9 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc10 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends zobel
