* Tabrix noise with the drawn core, buffer and pads, as their own sign-offs simulate them

.include ../build/extracted/buffer_wells.spice
.include ../build/extracted/esd_pad.spice
.include noise.sp
.end
