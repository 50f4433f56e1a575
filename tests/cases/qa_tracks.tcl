# ----------------------------------------------------------------------
# qa_tracks.tcl  Metal1 and Metal2 routing tracks for the qa.rb tests
# ----------------------------------------------------------------------
# The two lines of the platform's make_tracks.tcl that qa.rb reads.

make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
