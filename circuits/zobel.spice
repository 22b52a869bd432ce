.subckt zobel out vss

* OUTPUT ZOBEL
* The inner Miller loop crosses over near 30 MHz, above the output stage's own poles, when
* nothing is on the output. Here the network is 16 ohm in series with about 50 ohm, which
* holds that loop with the jack open. Its bottom plate and resistor bodies are on vsso.
xr1 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1 $ about 128 ohm each, 8 in parallel
xr2 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr3 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr4 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr5 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr6 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr7 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xr8 out mid vss sky130_fd_pr__res_high_po w=5.73 l=1
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 100 pF in 20 pF units
xc2 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc4 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc5 mid vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends zobel
