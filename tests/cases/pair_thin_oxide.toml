[pair]
device = "sky130_fd_pr__nfet_01v8"
