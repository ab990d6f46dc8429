# gbhv routing tracks

# Put li1, met1 and met2 on the row template's grid
make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37

# take met3 and up from the technology LEF
make_tracks met3
make_tracks met4
make_tracks met5
