* Tabrix noise with the drawn core; the buffer and the pads stay schematics

.include ../build/include/buffer.spice
.include ../build/include/esd_pad.spice
.include noise.sp
.end
