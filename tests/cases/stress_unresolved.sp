* xinner leaves the VPWR port of stress_leaf unconnected
.include stress_cells.spice
.param wn=0.65
xinner in out 0 stress_leaf
