# gbhv wire RC for placement and global routing estimates

# Take per-layer values from the technology LEF
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
