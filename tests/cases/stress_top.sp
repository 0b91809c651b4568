* hierarchy, port connections, ground names and continuations
.include stress_cells.spice
.param wn=0.65
VDD vdd 0 1.8
XDUT IN OUT VDD stress_block
XTOP OUT IN GND GND sky130_fd_pr__NFET_01V8_LVT W=1 L=0.15
XHV OUT IN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.control
xignored a b c d sky130_fd_pr__nfet_01v8
.endc
.end
xafter a b c d sky130_fd_pr__nfet_01v8
