* Tabrix noise with the drawn core and pads; the buffer stays a schematic

.include ../build/include/buffer.spice
.include ../build/include/esd_pad.spice
.include noise.sp
.end
