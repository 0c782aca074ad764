# The tech LEF puts Metal2 at offset 0, and our pins sit at 0.24 + 0.48 k from
# each cell's origin. The core starts on a whole site, so one offset serves every cell.
set offset [dict get $row track_offset]
set pitch [dict get $row track_pitch]
make_tracks Metal1 -x_offset $offset -x_pitch $pitch -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset $offset -x_pitch $pitch -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset $offset -x_pitch $pitch -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset $offset -x_pitch $pitch -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset $offset -x_pitch $pitch -y_offset 0 -y_pitch 0.42
