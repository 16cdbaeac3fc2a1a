# ----------------------------------------------------------------------------
# make_tracks.tcl  Routing tracks of tx_logic on one grid
# ----------------------------------------------------------------------------
# The detailed router builds each window's graph from the tracks of every
# layer together. The platform's M4 to M7 pitches of 48 and 64 nm fall
# between the 36 nm lines of M1 to M3, which multiplies the graph's lines.
# Here every layer takes a subset of the M2 and M3 lines. M4 to M7 carry
# under a tenth of the wiring, so their lost tracks cost nothing.

# ---------------------------------------------------------------- top layers
make_tracks Pad -x_offset 0.116 -x_pitch 0.080 -y_offset 0.116 -y_pitch 0.080
make_tracks M9  -x_offset 0.116 -x_pitch 0.080 -y_offset 0.116 -y_pitch 0.080
make_tracks M8  -x_offset 0.116 -x_pitch 0.080 -y_offset 0.116 -y_pitch 0.080

# ---------------------------------------------------------------- M4 to M7
make_tracks M7 -x_offset 0.009 -x_pitch 0.108 -y_offset 0.009 -y_pitch 0.036
foreach y {0.045 0.189} {
  make_tracks M6 -x_offset 0.009 -x_pitch 0.036 -y_offset $y -y_pitch 0.270
}
make_tracks M5 -x_offset 0.009 -x_pitch 0.072 -y_offset 0.009 -y_pitch 0.036
foreach y {0.045 0.117 0.189} {
  make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset $y -y_pitch 0.270
}

# ---------------------------------------------------------------- M1 to M3
make_tracks M3 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.009 -y_pitch 0.036
foreach y {0.045 0.081 0.117 0.153 0.189 0.225 0.270} {
  make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset $y -y_pitch 0.270
}
make_tracks M1 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.009 -y_pitch 0.036
