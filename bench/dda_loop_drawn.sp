* DDA loop gain with the drawn DDA, the blocks around it as schematics

.include ../build/blocks/divider.spice
.include ../build/blocks/fdta.spice
.include ../build/blocks/rectifier.spice
.include ../build/blocks/window.spice
.include ../build/blocks/range.spice
.include ../build/blocks/selftest.spice
.include ../build/blocks/lshift_dn.spice
.include ../build/blocks/lshift_up.spice
.include ../build/blocks/bias.spice
.include dda_loop.sp

.end
