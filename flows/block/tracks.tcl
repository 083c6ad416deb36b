# Routing tracks of the block: the kit's sky130hd tracks (platform make_tracks.tcl),
# except the vertical met1 tracks, which follow the 0.46 um site grid (offset 0.23)
# instead of 0.34 um. The itsy_sc signal pins are small li1 pads centred on the
# 0.46 grid; with 0.34 um met1 tracks only some placements of a cell find an
# on-track mcon access point (DRT-0073 "No access point").
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
