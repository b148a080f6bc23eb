frame pair: checkerboard, display, reads, VCOM swap, inverse, display, reads

.include ../ip/pixel_tile.sp
.include lib/tile_harness.inc
.include lib/frame_stimulus.inc

.options klu
.tran 1n {frame_end} uic

.control
run
.endc
.include lib/frame_samples.inc
.end
