* groupstrip channel: bias, csa_core, shaper and output buffer. Hand-written top level.
* Ports: VDD VSS IN RANGE OUT. OUT rests about 0.15 V under VDD and falls with a hit
* (3.0 mV/fC in the high range, RANGE = 0; 0.75 mV/fC in the low range, RANGE = 1).
.include ../build/bias.spice
.include csa_core.spice
.include shaper.spice
.include ../build/outbuf.spice

.subckt channel VDD VSS IN RANGE OUT
Xbias VDD VSS isnk_pa isrc_pa isnk_rep isnk_op1 isnk_op2 isnk_out isrc_out bias
Xcore VDD VSS IN PA SVG VREF RANGE isnk_pa isrc_pa isnk_rep csa_core
Xsh VDD VSS SVG S1 SH VREF VSH0 isnk_op1 isnk_op2 shaper
Xob VDD VSS SH OUT VSH0 isnk_out isrc_out outbuf
* Estimated wire load, not a device: the off-core part of IN's wire, from the bond pad to the core's
* edge (about 0.5 mm of metal 2 with the pad's share).
Cw_in IN VSS 0.3p
.ends channel
